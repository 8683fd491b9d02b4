import os
import re

import pytest

from conftest import ROOT
from stivra import loops

with open(os.path.join(ROOT, "spice", "stivra_core.spice")) as handle:
    CORE = handle.read()


def gates(text):
    """Gate net of every MOSFET line, by instance name."""
    found = {}
    for line in loops.logical_lines(text):
        fields = line.split()
        if loops.MOSFET.match(line) and len(fields) > 5 and "fet" in fields[5]:
            found[fields[0]] = fields[2]
    return found


def test_breaks_move_only_the_named_gates():
    before, after = gates(CORE), gates(loops.open_core(CORE))
    moved = {name: after[name] for name in before if before[name] != after[name]}
    assert moved == {"Xmref": "pg_mirrors", "Xmcmd": "pg_mirrors", "Xmp": "gp_device", "Xmn": "gn_device"}


def test_probes_run_from_the_load_side_to_the_driving_side():
    opened = loops.open_core(CORE)
    assert re.search(r"^VPROBE_ref pg_mirrors PG DC 0 AC 0$", opened, re.M)
    assert re.search(r"^IPROBE_ref 0 pg_mirrors DC 0 AC 0$", opened, re.M)
    assert re.search(r"^VPROBE_p gp_device gp DC 0 AC 0$", opened, re.M)
    assert opened.index("VPROBE_n") < opened.index(".ends stivra_core")


def test_drain_and_source_in_either_order():
    swapped = CORE.replace("Xmcmd VCMD PG VDD VDD", "Xmcmd VDD PG VCMD VDD")
    assert gates(loops.open_core(swapped))["Xmcmd"] == "pg_mirrors"


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"^Xmcmd .*$", "", text, flags=re.M),
    lambda text: re.sub(r"^(Xmref .*)$", r"\1\n\1", text, flags=re.M),
    lambda text: text.replace(".subckt stivra_core", ".subckt stivra_other"),
])
def test_missing_or_doubled_device_fails(change):
    with pytest.raises(loops.BreakError):
        loops.open_core(change(CORE))
