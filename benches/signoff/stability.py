#!/usr/bin/env python3
"""Loop gain of every feedback loop: one deck a block, each with its own loop breaks."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

from stivra import ngspice  # noqa: E402

DECKS = ["scgen", "lpf", "core"]
FIGURE = re.compile(r"^((?:pm|fc|iload)_[a-z0-9_]+) = (\S+)\s*$", re.M)


def run(name, header, netlist, folder):
    with open(os.path.join(ROOT, "benches", "signoff", "loops", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    output = ngspice.run(deck)
    figures = FIGURE.findall(output)
    if not figures:
        raise RuntimeError(f"stability deck {name} printed no phase margin")
    for figure, value in figures:
        float(value)
        print(f"{figure} = {value}")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    for name in DECKS:
        run(name, header, netlist, folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, RuntimeError, ValueError, OSError) as error:
        print(f"stability bench: {error}", file=sys.stderr)
        sys.exit(1)
