#!/usr/bin/env python3
"""Untrimmed offset of the whole circuit over fixed-seed mismatch samples, at OFS 15."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

from stivra import ngspice  # noqa: E402

SEEDS = range(2001, 2001 + int(os.environ.get("STIVRA_SAMPLES", "50")))
WORKERS = int(os.environ.get("STIVRA_WORKERS", "3"))
OFS_CODE = 15
AMP_CODE = 7
WINDOW = (45e-6, 65e-6)
DAC_STEP_UA = 0.256
DAC_HALF_RANGE = 15.5

DECK = """\
* stivra untrimmed offset, seed {seed}
.include {header}
.option seed={seed}
.include {netlist}
.include {root}/spice/stivra.spice
.model stivra_seq_model d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/stivra_seq.vvp"]
VDD vdd 0 {{vdd}}
VVREF vref_source 0 {{vref}}
RVREF vref_source vref 1k
VCLK clk_source 0 PULSE(0 {{vdd}} 0 2n 2n 310.5n 625n)
RCLK clk_source clk 100
VEN en_source 0 PWL(0 0 2u 0 2.002u {{vdd}})
REN en_source en 100
VLO lo 0 0
VHI hi 0 {{vdd}}
XDUT vdd 0 clk en vref {ofs} {amp} outp outn stivra
VMP outp load_p 0
RSP load_p mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
VMN outn load_n 0
RSN load_n mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
RBODY body 0 1G
.control
save i(vmp)
tran 10n {stop} 0 10n
meas tran dc_load avg i(vmp) from={start} to={stop}
let dc_ua = dc_load*1e6
echo "dc_ua = $&dc_ua"
.endc
.end
"""


def pins(code, width):
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(width))


def run(folder, header, netlist, seed):
    work = os.path.join(folder, f"seed{seed}")
    os.makedirs(work, exist_ok=True)
    deck = os.path.join(work, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(seed=seed, header=header, netlist=netlist, root=ROOT, ofs=pins(OFS_CODE, 5),
                                 amp=pins(AMP_CODE, 4), start=WINDOW[0], stop=WINDOW[1]))
    try:
        output = ngspice.run(deck)
    except ngspice.SpiceError as error:
        print(f"offset sweep, seed {seed}: {error}", file=sys.stderr)
        return seed, None
    found = re.search(r"(?m)^dc_ua = (\S+)", output)
    if not found:
        print(f"offset sweep, seed {seed}: no dc_ua in {work}/offset.log", file=sys.stderr)
        return seed, None
    return seed, float(found.group(1))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    text = re.sub(r"(?m)^\.option seed=.*$", "", text)
    text, switched = re.subn(r"MC_MM_SWITCH=\d", "MC_MM_SWITCH=1", text)
    if switched != 1:
        raise RuntimeError("the header has no MC_MM_SWITCH line")
    header = os.path.join(folder, "header_mismatch.spice")
    with open(header, "w") as handle:
        handle.write(text)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda seed: run(folder, header, netlist, seed), SEEDS))

    failed = [seed for seed, value in results if value is None]
    offsets = [value + DAC_STEP_UA / 2 for _, value in results if value is not None]
    for seed, value in results:
        shown = "failed" if value is None else f"{value + DAC_STEP_UA / 2:+.4f} uA"
        print(f"seed {seed}: {shown}")
    print(f"samples = {len(offsets)}")
    print(f"failed_runs = {len(failed)}")
    if len(offsets) < 2:
        raise RuntimeError("fewer than two samples ran")
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    codes = [DAC_HALF_RANGE - value / DAC_STEP_UA for value in offsets]
    print(f"offset_mean_ua = {mean:.4f}")
    print(f"offset_sigma_ua = {sigma:.4f}")
    print(f"offset_worst_ua = {max(abs(value) for value in offsets):.4f}")
    print(f"code_needed_min = {min(codes):.2f}")
    print(f"code_needed_max = {max(codes):.2f}")
    print(f"dac_cover_sigma = {(DAC_HALF_RANGE * DAC_STEP_UA - abs(mean)) / sigma:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, RuntimeError, OSError) as error:
        print(f"offset sweep: {error}", file=sys.stderr)
        sys.exit(1)
