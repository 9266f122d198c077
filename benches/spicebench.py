# ------------------------------------------------------------------
# spicebench.py    Shared set-up of the segtap command benches
# ------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = [ROOT / "spice/delay_line.spice", ROOT / "spice/code_register.spice", ROOT / "spice/segtap_analog.spice"]

SOURCE_OHMS = 200
SOURCE_EDGE = 150e-12
LINE_STEP   = 20e-12


class BenchError(RuntimeError):
    """A bench that can't produce its figures."""


def environment(bench, needs=()):
    """The corner's set-up from signoff, with every file the bench needs checked."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff (signoff sim signoff/segtap.toml {bench} --corner NAME); "
                         f"{', '.join(missing)} unset")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names {setting[name]}, which is missing")
    for path in [STDCELLS, *LEVELS, *needs]:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing (run make)")
    return {"dir": Path(setting["SIGNOFF_DIR"]), "header": setting["SIGNOFF_HEADER"],
            "netlist": setting["SIGNOFF_NETLIST"], "vdd": float(setting["SIGNOFF_VDD"]),
            "corner": setting["SIGNOFF_CORNER"]}


def includes(setting):
    files = [setting["header"], setting["netlist"], STDCELLS, *LEVELS]
    return "\n".join(f'.include "{path}"' for path in files)


def clock_source(vdd, frequency, duty=0.5, name="source", node="clk_in"):
    """A pulse clock behind the source impedance, with the duty measured at half swing."""
    period = 1 / frequency
    high = duty * period - SOURCE_EDGE
    return (f"vclock_{name} {name} 0 pulse(0 {vdd} 0 {SOURCE_EDGE} {SOURCE_EDGE} {high} {period})\n"
            f"rsource_{name} {name} {node} {SOURCE_OHMS}")


# Newton iterations of every transient run by this process, the bench's work count
WORK = {"tran_iterations": 0}


def counted(text):
    """The deck with 'rusage traniter' after each tran command of its control block, and the
    number of tran commands."""
    lines, control, found = [], False, 0
    for line in text.split("\n"):
        lines.append(line)
        word = line.strip().lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control and word.startswith("tran "):
            lines.append(line[:len(line) - len(line.lstrip())] + "rusage traniter")
            found += 1
    return "\n".join(lines), found


def iterations(lines):
    """Newton iterations from the cumulative 'Transient iterations' lines of a log; a count
    lower than the one before starts afresh."""
    total, last = 0, 0
    for line in lines:
        match = re.match(r"\s*Transient iterations = (\d+)\s*$", line)
        if match:
            value = int(match[1])
            total += value - last if value >= last else value
            last = value
    return total


def tran_iterations():
    return WORK["tran_iterations"]


def run_ngspice(folder, deck_name, text):
    """Run one deck in batch mode; a failed run raises with the lines that say why."""
    deck = folder / deck_name
    text, runs = counted(text)
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines
           if line.lstrip().lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if status != 0 or bad:
        detail = "; ".join(bad[:3]) or f"ngspice exited with status {status}"
        raise BenchError(f"{deck_name} failed: {detail} (see {log})")
    if runs and not any(re.match(r"\s*Transient iterations = \d+\s*$", line) for line in lines):
        raise BenchError(f"{deck_name} printed no transient iteration count (see {log})")
    WORK["tran_iterations"] += iterations(lines)
    return lines


# ---------------------------------------------------------------- deck parts

MUX_OUTPUTS = "o0 o1 o2 o3"


def bias_block(vdd, band, mode=1):
    """Band and mode inputs at the rails, and the bias."""
    levels = [((band >> bit) & 1) * vdd for bit in range(3)]
    return "\n".join([f"vband{bit} band{bit} 0 {level}" for bit, level in enumerate(levels)]
                     + [f"vmode mode 0 {mode * vdd}", "xbias band0 band1 band2 mode vn vp vdd 0 bias"])


def gated_line():
    """Receiver, the master and replica gates, and the master line on its tap mux (tap 1)."""
    taps = " ".join(f"tap{index}" for index in range(1, 17))
    return "\n".join(["xreceiver clk_in rclk vdd 0 receiver",
                      "xgate line_in rclk vdd vdd 0 sg13g2_lgcp_1",
                      "xgate_ref ref_in rclk vdd vdd 0 sg13g2_lgcp_1",
                      f"xline line_in {taps} vn vp vdd 0 delay_line",
                      f"xmux {taps} 0 0 {MUX_OUTPUTS} vdd 0 tap_mux"])


def fine_stage(name, inputs, out, fine=0):
    """A fine stage on input 0 of its last mux level at one fine code."""
    bits = " ".join("vdd" if fine >> bit & 1 else "0" for bit in range(5))
    return f"x{name} {inputs} 0 0 {bits} vn vp {out} vdd 0 fine_stage"


def strobe_loads(node, tag):
    """The two strobe-buffer inputs that a fine stage drives in the analog top."""
    return "\n".join(f"xload_{tag}{index} {node} n{tag}{index} vdd 0 strobe_buffer" for index in (1, 2))


def transient(step, stop, max_step, file, vectors, before=()):
    """Control block that runs one transient and writes the vectors by name."""
    lines = [".control", *before, f"tran {step} {stop} 0 {max_step}", "set wr_singlescale",
             "set wr_vecnames", f"wrdata {file} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines)


# ---------------------------------------------------------------- bench entry

def bench_main(name, body):
    """Run a bench's body and print its figures with the CPU time; a bench that can't produce
    them prints why and returns a non-zero status."""
    started = resource.getrusage(resource.RUSAGE_SELF)
    try:
        figures = body()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    figures["tran_iterations"] = tran_iterations()
    measure.print_figures(figures, started)
    return 0


# ---------------------------------------------------------------- line probe

def line_deck(setting, band, frequency, duty, periods, replica=True):
    """Bias, gates, master line, replica, and fine stages at fine 0 and 31 for one band.

    Each mux drives two fine stages, at fine 0 and 31, so the master and the replica paths
    carry the same load and their difference is the loop's. Without the replica the deck
    gives the taps and the fine step alone.
    """
    vdd = setting["vdd"]
    probes = ["v(line_in)"] + [f"v(tap{index})" for index in range(1, 17)] + ["v(zero)", "v(full)"]
    stages, loads = "", ""
    if replica:
        probes.append("v(ref)")
        stages = "\n".join(["xref_line ref_in r0 vn vp vdd 0 replica_line",
                            fine_stage("ref_fine", "r0 0 0 0", "ref"),
                            fine_stage("ref_twin", "r0 0 0 0", "twin", fine=31)])
        loads = "\n".join([strobe_loads("ref", "ref"), strobe_loads("twin", "twin")])
    return f"""segtap line at one band
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, frequency, duty)}
{bias_block(vdd, band)}
{gated_line()}
{fine_stage("fine_zero", MUX_OUTPUTS, "zero")}
{fine_stage("fine_full", MUX_OUTPUTS, "full", fine=31)}
{stages}
{strobe_loads("zero", "zero")}
{strobe_loads("full", "full")}
{loads}
{transient(1e-12, periods / frequency, LINE_STEP, "line.txt", probes)}
"""


def line_delays(setting, band, frequency, duty=0.5, settle=0.0, replica=True, preset=False):
    """Delays at one band, read on the third edge from the end: the master path against the
    replica at each tap and fine 0, and the fine step.

    With settle, the lines run that long first. A switching line pulls its bias lines away
    from their operating point with no clock (vp rose 12 mV and the master line slowed by 3.4%
    over 150 ns at band 5, typical corner), so a preset taken at the operating point is
    several fine steps off; a settled probe takes the delays where the loop will find them.

    Where the deck's operating point fails (on the bias npn at the slow corner), it runs again
    with every bias node preset to the bias's own operating point. The presets are not used
    first because they cost about 16 s of source stepping at the typical corner.

    Without the replica, paths is None. With preset, the first run takes the presets and goes
    to source stepping at once, which took about 5 s at the typical corner.
    """
    folder = setting["dir"]
    periods = 5 + int(round(settle * frequency))
    deck = line_deck(setting, band, frequency, duty, periods, replica)
    if deck.count("\n.control\n") != 1:
        raise BenchError("the line deck has no single control block to preset the bias ahead of")
    try:
        if preset:
            bias = presets(bias_operating_point(setting, band))
            deck = deck.replace("\n.control\n", f"\n{bias}\n.option noopiter gminsteps=0\n.control\n")
        run_ngspice(folder, f"line_band{band}.sp", deck)
    except BenchError:
        if preset:
            raise
        bias = presets(bias_operating_point(setting, band))
        run_ngspice(folder, f"line_band{band}_preset.sp", deck.replace("\n.control\n", f"\n{bias}\n.control\n"))
    names = ["time", "v(line_in)"] + [f"v(tap{index})" for index in range(1, 17)] + ["v(zero)", "v(full)"]
    names += ["v(ref)"] if replica else []
    wave = measure.read_wrdata(folder / "line.txt", names)
    half = setting["vdd"] / 2
    edges = {name: measure.crossings(wave["time"], wave[name], half, "rise") for name in names[1:]}
    read = edges["v(line_in)"].size - 3
    short = [name for name, found in edges.items() if found.size <= max(read, 2)]
    if read < 2 or short:
        raise BenchError(f"{', '.join(short) or 'the line input'} at band {band} show too few edges")
    taps = np.array([edges[f"v(tap{index})"][read] - edges["v(line_in)"][read] for index in range(1, 17)])
    delta = (edges["v(full)"][read] - edges["v(zero)"][read]) / 31
    if not replica:
        return {"taps": taps, "paths": None, "delta": delta}
    offset = edges["v(zero)"][read] - edges["v(ref)"][read] - taps[0]
    return {"taps": taps, "paths": taps + offset, "delta": delta}


# ---------------------------------------------------------------- bias operating point

def bias_operating_point(setting, band, mode=1, temperature=None, prefix=""):
    """Node voltages of the bias alone at one band and mode, by name inside the bias (vn and
    vp by their port names), for .ic or .nodeset presets of a larger deck. Without a
    temperature the corner's own is taken; prefix keeps one bench's files apart."""
    name = f"{prefix}bias_band{band}" + ("" if mode else "_fallback")
    if temperature is not None:
        name += f"_{temperature:g}c"
    folder = setting["dir"]
    control = [] if temperature is None else [f"option temp={temperature}"]
    run_ngspice(folder, f"{name}.sp", f"""segtap bias operating point at one band
{includes(setting)}
vdd vdd 0 {setting['vdd']}
{bias_block(setting['vdd'], band, mode)}
.control
{chr(10).join(control + ["op", f"print all > {name}.txt"])}
.endc
.end
""")
    try:
        operating = operating_point_nodes((folder / f"{name}.txt").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"the bias operating point at band {band} can't be read: {error}") from None
    if "vn" not in operating or "vp" not in operating:
        where = "" if temperature is None else f", {temperature:g} C"
        raise BenchError(f"the bias operating point at band {band}, mode {mode}{where} lacks vn or vp")
    return operating


def operating_point_nodes(text):
    """The bias's node voltages from ngspice's 'print all' of an operating point."""
    operating = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and (words[0].startswith("xbias.") or words[0] in ("vn", "vp")):
            operating[words[0]] = float(words[2])
    return operating


def presets(operating, card=".ic"):
    """Preset lines (.ic or .nodeset) from an operating point."""
    return "\n".join(f"{card} v({node})={volts:.6g}" for node, volts in sorted(operating.items()))
