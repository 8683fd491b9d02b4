"""Loop breaks of the core for the stability bench: zero-valued probes in a copy of its netlist."""
import re


class BreakError(ValueError):
    pass


# Each break moves the gates of the named devices onto a net of their own, found by the gate
# net and one drain or source net each. The probe's 0 V source runs from that net (load side)
# to the old gate net (driving side), and its 0 A source feeds the load side, as in the
# filter's stability deck. With both at zero the circuit is the one drawn.
BREAKS = {
    "ref": ("PG", ("yref", "VCMD"), "pg_mirrors"),
    "p": ("gp", ("OUTP",), "gp_device"),
    "n": ("gn", ("OUTN",), "gn_device"),
}
MOSFET = re.compile(r"^x\S*\s", re.I)


def logical_lines(body):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_core(text, subckt="stivra_core"):
    """The netlist with `subckt` rewired at every break of BREAKS and probed there."""
    match = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise BreakError(f"no subcircuit {subckt} in the netlist")
    lines = logical_lines(match.group(0))

    found = {(name, net): 0 for name, (_, nets, _) in BREAKS.items() for net in nets}
    for index, line in enumerate(lines):
        fields = line.split()
        if not MOSFET.match(line) or len(fields) < 6 or "fet" not in fields[5].lower():
            continue
        drain, gate, source = fields[1].lower(), fields[2].lower(), fields[3].lower()
        for name, (gate_net, nets, new_gate) in BREAKS.items():
            if gate != gate_net.lower():
                continue
            for net in nets:
                if net.lower() in (drain, source):
                    found[(name, net)] += 1
                    fields[2] = new_gate
                    lines[index] = " ".join(fields)

    wrong = [f"{name} at {net}: {count} devices" for (name, net), count in found.items() if count != 1]
    if wrong:
        raise BreakError(f"{subckt}: each break needs exactly one device a net ({'; '.join(wrong)})")

    probes = ["* loop probes, all zero unless a bench alters one"]
    for name, (gate_net, _, new_gate) in BREAKS.items():
        probes.append(f"VPROBE_{name} {new_gate} {gate_net} DC 0 AC 0")
        probes.append(f"IPROBE_{name} 0 {new_gate} DC 0 AC 0")
    opened = "\n".join(lines[:-1] + probes + lines[-1:])
    return text[:match.start()] + opened + text[match.end():]
