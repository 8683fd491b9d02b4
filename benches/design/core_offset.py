#!/usr/bin/env python3
"""Untrimmed offset of the core alone: per-device sensitivity and a fixed-seed mismatch sweep."""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

from stivra import ngspice  # noqa: E402

SEEDS = range(1001, 1041)
STEP_MV = 1.0
SHOWN = 12

# two probe devices of each type give the kit's threshold mismatch slope
PELGROM_DECK = """\
* threshold mismatch probes
.include {header}
.option seed={seed}
IN 0 dn 4u
XN dn dn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
IP dp 0 4u
XP dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
VDD vdd 0 {{vdd}}
.control
op
print v(dn) v(dp)
.endc
.end
"""

CORE_DECK = """\
* core at OFS 15, inputs at VCMD, bench load with the body floating; half a DAC step
* (0.128 uA) is added to the load current to give the offset at the centre of the DAC
.include {header}
{seed}
.include {netlist}
VDD vdd 0 {{vdd}}
VPD pd 0 0
VHI hi 0 {{vdd}}
VREFS vref_src 0 {{vref}}
RVREF vref_src vref 1k
IIB ib 0 10u
ECM cm 0 vcmd 0 1
RINP cm inp 1k
RINN cm inn 1k
XDUT vdd 0 vref ib pd inp inn vcmd hi hi hi hi 0 outp outn stivra_core
VMP outp lp 0
RSP lp mp 200
RBP mp body 1k
VMN outn ln 0
RSN ln mn 200
RBN mn body 1k
RBODY body 0 1G
.control
op
let iload = (i(vmp) - i(vmn))/2*1e6 + 0.128
print iload
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def spice(folder, name, text, wanted):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    output = ngspice.run(deck)
    values = []
    for key in wanted:
        found = re.search(rf"(?m)^{re.escape(key)} = (\S+)", output)
        if not found:
            raise BenchError(f"{name}: ngspice printed no {key}; see {deck[:-3]}.log")
        values.append(float(found.group(1)))
    return values


def split_amplifiers(netlist):
    """One copy of the driver amplifier for each side, so a device shift moves one side."""
    match = re.search(r"(?ms)^\.subckt stivra_core_amp .*?^\.ends stivra_core_amp\s*$", netlist)
    if not match:
        raise BenchError("stivra_core_amp is not in the netlist")
    body = match.group(0)
    copies = body.replace("stivra_core_amp", "stivra_core_amp_p") + "\n" + \
        body.replace("stivra_core_amp", "stivra_core_amp_n")
    netlist = netlist.replace(body, copies)
    netlist, count_p = re.subn(r"(?m)^(XAP .*) stivra_core_amp\s*$", r"\1 stivra_core_amp_p", netlist)
    netlist, count_n = re.subn(r"(?m)^(XAN .*) stivra_core_amp\s*$", r"\1 stivra_core_amp_n", netlist)
    if count_p != 1 or count_n != 1:
        raise BenchError("XAP or XAN was not found exactly once")
    return netlist


def devices(netlist):
    """(line index, subcircuit, instance, type, W, L) of every analog MOSFET."""
    found = []
    owner = None
    for index, line in enumerate(netlist.split("\n")):
        start = re.match(r"^\.subckt (\S+)", line)
        if start:
            owner = start.group(1)
        device = re.match(r"^(X\S+) \S+ \S+ \S+ \S+ sky130_fd_pr__([np])fet_01v8 ", line)
        if device:
            width = float(re.search(r"\bw=([\d.]+)", line).group(1))
            length = float(re.search(r"\bl=([\d.]+)", line).group(1))
            if length >= 0.2:
                found.append((index, owner, device.group(1), device.group(2), width, length))
    return found


def shifted(netlist, index, tag):
    """The netlist with a gate source of STEP_MV in series with one device."""
    lines = netlist.split("\n")
    parts = lines[index].split()
    gate = parts[2]
    parts[2] = f"{gate}_shift{tag}"
    lines[index] = " ".join(parts) + f"\nVSHIFT{tag} {parts[2]} {gate} {STEP_MV * 1e-3}"
    return "\n".join(lines)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = split_amplifiers(handle.read())
    with open(header) as handle:
        text = handle.read()
    nominal_header = os.path.join(folder, "header_nominal.spice")
    mismatch_header = os.path.join(folder, "header_mismatch.spice")
    text = re.sub(r"(?m)^\.option seed=.*$", "", text)
    with open(nominal_header, "w") as handle:
        handle.write(re.sub(r"MC_MM_SWITCH=\d", "MC_MM_SWITCH=0", text))
    with open(mismatch_header, "w") as handle:
        handle.write(re.sub(r"MC_MM_SWITCH=\d", "MC_MM_SWITCH=1", text))

    # threshold mismatch slope of each type, mV um
    probes = [spice(folder, "pelgrom", PELGROM_DECK.format(header=mismatch_header, seed=seed), ["v(dn)", "v(dp)"])
              for seed in SEEDS]
    slope = {}
    for column, kind in enumerate("np"):
        values = [probe[column] for probe in probes]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        slope[kind] = sigma * 1e3 * math.sqrt(8 * 2)
        print(f"avt_{kind}_mv_um = {slope[kind]:.3f}")

    # sensitivity of the load current to each device's threshold
    net_file = os.path.join(folder, "core_split.spice")
    with open(net_file, "w") as handle:
        handle.write(netlist)
    (base,) = spice(folder, "nominal", CORE_DECK.format(header=nominal_header, seed="", netlist=net_file), ["iload"])
    print(f"offset_nominal_ua = {base:.4f}")
    rows = []
    for tag, (index, owner, name, kind, width, length) in enumerate(devices(netlist)):
        with open(net_file, "w") as handle:
            handle.write(shifted(netlist, index, tag))
        (moved,) = spice(folder, "shift", CORE_DECK.format(header=nominal_header, seed="", netlist=net_file),
                         ["iload"])
        sigma_vt = slope[kind] / math.sqrt(width * length)
        contribution = (moved - base) / STEP_MV * sigma_vt
        rows.append((abs(contribution), owner, name, kind, width, length, sigma_vt, contribution))
    rows.sort(reverse=True)
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    with open(os.path.join(folder, "sensitivity.txt"), "w") as handle:
        handle.write("subcircuit instance type W L sigma_vt_mv offset_ua\n")
        for _, owner, name, kind, width, length, sigma_vt, contribution in rows:
            handle.write(f"{owner} {name} {kind} {width:g} {length:g} {sigma_vt:.3f} {contribution:+.4f}\n")
    for rank, (_, owner, name, kind, width, length, sigma_vt, contribution) in enumerate(rows[:SHOWN]):
        print(f"rank {rank + 1}: {owner}.{name} {kind}fet W={width:g} L={length:g} "
              f"sigma_vt {sigma_vt:.2f} mV, {contribution:+.3f} uA")
    print(f"offset_sigma_estimate_ua = {total:.4f}")

    # mismatch sweep of the same netlist
    with open(net_file, "w") as handle:
        handle.write(netlist)
    offsets = []
    for seed in SEEDS:
        (value,) = spice(folder, "sample", CORE_DECK.format(header=mismatch_header, seed=f".option seed={seed}",
                                                             netlist=net_file), ["iload"])
        offsets.append(value)
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    print(f"offset_samples = {len(offsets)}")
    print(f"offset_mean_ua = {mean:.4f}")
    print(f"offset_sigma_ua = {sigma:.4f}")
    print(f"offset_worst_ua = {max(abs(value) for value in offsets):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, BenchError, ngspice.SpiceError, OSError) as error:
        print(f"core offset bench: {error}", file=sys.stderr)
        sys.exit(1)
