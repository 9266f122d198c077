# ------------------------------------------------------------------
# ripple_paths.py    Strobe and replica paths cut from the analog top
# ------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANALOG_TOP = ROOT / "spice/segtap_analog.spice"

# Blocks of the analog top that carry neither the strobe nor the replica. The master gate
# stays as the receiver's load.
DROPPED_BLOCKS = ("div4", "por", "pd", "code_register")
KEPT_MASTER    = ("xgate_master",)


class PathError(ValueError):
    """An analog top that can't be cut into the ripple paths."""


def subckt_lines(text, name):
    """Port list and instance lines of one .subckt, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise PathError("a continuation line opens the file")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise PathError(f"no complete .subckt {name}")


def cut(text):
    """The strobe and replica paths of the analog top as a .subckt ripple_paths.

    Returns the subcircuit text and the slave register's outputs, most significant first,
    which the bench ties to the slave code. Every port of the analog top stays a port, so the
    bench can tie band, mode and master_on.
    """
    ports, body = subckt_lines(text, "segtap_analog")
    kept, slave_outputs, detector_inputs = [], None, []
    for words in body:
        name, subckt = words[0].lower(), words[-1]
        if not name.startswith("x"):
            raise PathError(f"the analog top holds {words[0]}, which is no subcircuit instance")
        if subckt == "code_register" and "slave" in name:
            slave_outputs = words[-12:-3]
        if subckt == "pd":
            detector_inputs.append(words[1])
        if subckt in DROPPED_BLOCKS or ("master" in name and name not in KEPT_MASTER):
            continue
        kept.append(words)
    if slave_outputs is None:
        raise PathError("the analog top has no slave code_register")
    names = {words[0].lower() for words in kept}
    for needed in ("xreceiver", "xbias", "xslave_line", "xdqs_buffer", "xclk_buffer"):
        if needed not in names:
            raise PathError(f"the analog top lacks {needed}")
    lines = [".subckt ripple_paths " + " ".join(ports + slave_outputs)]
    lines += ["  ".join([words[0], " ".join(words[1:-1]), words[-1]]) for words in kept]
    # The detector's input stage is the buffer's, so a buffer loads ref in its place.
    lines += [f"xdetector_load{index}  {net} detector_nc{index} {ports[-2]} {ports[-1]}  strobe_buffer"
              for index, net in enumerate(detector_inputs)]
    lines.append(".ends ripple_paths")
    return "\n".join(lines) + "\n", ports, slave_outputs
