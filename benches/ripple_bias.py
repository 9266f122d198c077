# ------------------------------------------------------------------
# ripple_bias.py    Operating points of lone biases for .ic presets
# ------------------------------------------------------------------

from benches.spicebench import BenchError, includes, run_ngspice


def lone_bias(setting, band, cases):
    """Node voltages and own power of a lone bias in each case, one op run for all.

    cases maps a name to (supply volts, compensated). Nodes are named as inside an instance
    xbias (xbias.pg, ...), and the bias lines vn and vp by their port names, so a deck presets
    v(<copy>.xbias.pg) and v(<copy>.vn) from them.
    """
    bits = ["vdd_{name}" if band >> bit & 1 else "0" for bit in range(3)]
    lines = ["segtap lone biases", includes(setting)]
    for name, (volts, compensated) in cases.items():
        lines += [f"vdd_{name} vdd_{name} 0 {volts}",
                  f"x{name} {' '.join(bit.format(name=name) for bit in bits)} "
                  f"{f'vdd_{name}' if compensated else '0'} vn_{name} vp_{name} vdd_{name} 0 bias"]
    lines += [".option klu", ".control", "op", "print all > lone_bias.txt", ".endc", ".end"]
    run_ngspice(setting["dir"], "lone_bias.sp", "\n".join(lines) + "\n")
    points = {name: {} for name in cases}
    power = {}
    for line in (setting["dir"] / "lone_bias.txt").read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        for name, (volts, _) in cases.items():
            if words[0] == f"vdd_{name}#branch":
                power[name] = -float(words[2]) * volts
            elif words[0].startswith(f"x{name}."):
                points[name]["xbias." + words[0][len(name) + 2:]] = float(words[2])
            elif words[0] in (f"vn_{name}", f"vp_{name}"):
                points[name][words[0][:2]] = float(words[2])
    if any(len(found) < 3 or "vn" not in found or "vp" not in found for found in points.values()) \
            or set(power) != set(cases):
        raise BenchError("the lone biases' operating point lacks nodes or supply currents")
    return points, power


def direct_start(setting, band, point):
    """True where a lone bias preset by .ic at the nominal supply starts a transient without
    gmin or source stepping.

    At ss its npn13G2 stops the direct attempt (singular matrix on m2), and the copies'
    operating point then steps whatever it is given; there, node guesses only make every
    stepping iteration dearer.
    """
    bits = ["vdd_lone" if band >> bit & 1 else "0" for bit in range(3)]
    lines = ["segtap lone bias, direct start", includes(setting),
             f"vdd_lone vdd_lone 0 {setting['vdd']}",
             f"xlone {' '.join(bits)} vdd_lone vn_lone vp_lone vdd_lone 0 bias"]
    for node, volts in sorted(point.items()):
        net = f"{node}_lone" if node in ("vn", "vp") else "xlone." + node[len("xbias."):]
        lines.append(f".ic v({net})={volts:.6g}")
    lines += [".option klu gminsteps=0 srcsteps=0", ".control", "tran 1p 2p", ".endc", ".end"]
    try:
        run_ngspice(setting["dir"], "direct_start.sp", "\n".join(lines) + "\n")
    except BenchError:
        return False
    return True
