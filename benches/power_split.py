# ------------------------------------------------------------------
# power_split.py    Analog top with a supply net for each block group
# ------------------------------------------------------------------

from benches import ripple_paths

GROUP_ORDER = ("receiver", "divider", "bias", "por", "replica", "master", "slave", "detector",
               "buffers", "registers")


def group_of(name, subckt):
    """The block group whose supply an instance of the analog top draws from."""
    name = name.lower()
    if subckt == "code_register" or name in ("xmclk_buffer", "xsclk_invert"):
        return "registers"
    for word, group in (("master", "master"), ("slave", "slave"), ("ref", "replica")):
        if word in name:
            return group
    return {"receiver": "receiver", "div4": "divider", "bias": "bias", "por": "por", "pd": "detector",
            "strobe_buffer": "buffers"}.get(subckt, "other")


def split(text, supply="vdd"):
    """The analog top as .subckt segtap_power, every instance's supply pin moved to its
    group's own net; returns the text, the ports and the groups in use. The groups' nets are
    the last ports before the ground."""
    ports, body = ripple_paths.subckt_lines(text, "segtap_analog")
    if supply not in ports:
        raise ripple_paths.PathError(f"the analog top has no port {supply}")
    lines, groups = [], []
    for words in body:
        group = group_of(words[0], words[-1])
        if group not in groups:
            groups.append(group)
        nets = [f"{supply}_{group}" if net == supply else net for net in words[1:-1]]
        lines.append("  ".join([words[0], " ".join(nets), words[-1]]))
    groups.sort(key=lambda group: GROUP_ORDER.index(group) if group in GROUP_ORDER else len(GROUP_ORDER))
    outer = [port for port in ports if port != supply]
    outer = outer[:-1] + [f"{supply}_{group}" for group in groups] + outer[-1:]
    return "\n".join([".subckt segtap_power " + " ".join(outer)] + lines + [".ends segtap_power"]) + "\n", outer, groups
