import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402

CASE = os.path.join(CASES, "datasheet")
CONFIGS = os.path.join(CASE, "signoff")


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(os.path.join(CASE, "runs"), tmp_path / "runs")
    return str(tmp_path / "runs")


def values_path(runs):
    return os.path.join(runs, "stivra", "spec", "values.csv")


def table_path(runs):
    return os.path.join(runs, "stivra", "spec", "table.md")


def rows_by_name(runs):
    return {spec["name"]: summary for spec, _, summary in datasheet.configuration_rows("stivra", runs, CONFIGS)}


def reverse_values(runs):
    with open(values_path(runs)) as handle:
        header, *lines = handle.read().splitlines()
    with open(values_path(runs), "w") as handle:
        handle.write("\n".join([header] + lines[::-1]) + "\n")


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


# min, typical and max

@pytest.mark.parametrize("reverse", [False, True], ids=["as_run", "reversed"])
def test_least_typical_greatest(runs, reverse):
    if reverse:
        reverse_values(runs)
    rows = rows_by_name(runs)
    # a lone min: typical is the lowest of the two tt values
    assert (rows["sfdr"]["least"], rows["sfdr"]["typical"], rows["sfdr"]["greatest"]) == (55.5, 58, 64)
    # two-sided: 53 is nearer to 54 than 48 is to 46
    assert (rows["amplitude"]["least"], rows["amplitude"]["typical"], rows["amplitude"]["greatest"]) == (47, 53, 53)
    # samples alone have no nominal value
    assert (rows["dc"]["least"], rows["dc"]["typical"], rows["dc"]["greatest"]) == (0.05, None, 0.3)


def test_worst_in_both_orders():
    assert datasheet.worst([0.1, 0.4], None, 0.5) == 0.4
    assert datasheet.worst([0.4, 0.1], None, 0.5) == 0.4
    assert datasheet.worst([52.0, 47.5], 46, 54) == 47.5
    assert datasheet.worst([47.5, 52.0], 46, 54) == 47.5


def test_condition_and_source(runs):
    rows = rows_by_name(runs)
    assert datasheet.condition(rows["dc"]) == "tt, ss_cold, 2 samples each"
    assert datasheet.condition(rows["sfdr"]) == "tt, ss_cold, ff_hot"
    cells = datasheet.bench_cells(runs, "stivra", "main", {"stivra_core", "stivra_bias"})
    assert cells == ({"stivra_core"}, {"stivra_bias"})
    spec = datasheet.load_configuration(os.path.join(CONFIGS, "stivra.toml"))
    assert datasheet.source(spec["sfdr"], rows["sfdr"], cells) == "main, schematic, core extracted"
    assert datasheet.source(spec["agreement"], rows["sfdr"]) == "model"


def test_included_limits_are_read():
    spec = datasheet.load_configuration(os.path.join(CONFIGS, "stivra.toml"))
    assert (spec["sfdr"]["min"], spec["sfdr"]["max"]) == (50, None)
    assert (spec["amplitude"]["min"], spec["amplitude"]["max"]) == (46, 54)


def test_limit_text():
    assert datasheet.parse_limit("at least 49, at most 51") == (49, 51)
    assert datasheet.parse_limit("at most 0.5") == (None, 0.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_limit("between 49 and 51")


# the generated block

def test_rendered_row(runs):
    block = datasheet.render(runs, CONFIGS, "abc1234", "2026-12-23 05:37 UTC")
    assert block.startswith(datasheet.BEGIN) and block.endswith(datasheet.END)
    assert "at commit abc1234 from the tables of `signoff run signoff/stivra.toml`, whose report is dated 2026-12-23 05:37 UTC" in block
    assert ("| Amplitude after trim, at the corner | tt, ss_cold, ff_hot | 46 | 54 | 47 | 53 | 53 | uA | "
            "main, schematic, core extracted | met |") in block
    assert "| Model against transistors, SFDR at 50 kHz | every corner |  | 3 |  |  |  | dB | model | not measured |" in block
    assert "no noise bench" in block


def test_text_around_the_markers_stays(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# Title\n\nbefore\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    datasheet.update(str(path), f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert path.read_text() == f"# Title\n\nbefore\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nafter\n"


def test_noise_figures(runs):
    folder = os.path.join(runs, "stivra", "spec", "noise", "tt")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("in_density_pa = 12.5\nin_band_na = 0.8\ntotal_band_na = 2.5\n")
    assert datasheet.noise_figures(runs) == {("in_density_pa", "tt"): 12.5, ("in_band_na", "tt"): 0.8,
                                             ("total_band_na", "tt"): 2.5}
    assert "| Load current noise density at 50 kHz (noise.in_density_pa) | 12.5 |" in datasheet.render(
        runs, CONFIGS, "abc1234", "today")


# missing and garbled inputs

def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.render(str(tmp_path), CONFIGS, "abc1234", "today")


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_table_fails(runs, name):
    os.remove(os.path.join(runs, "stivra", "spec", name))
    with pytest.raises(datasheet.DatasheetError, match=f"{name} is missing"):
        datasheet.configuration_rows("stivra", runs, CONFIGS)


@pytest.mark.parametrize("path, old, new, message", [
    (values_path, "sfdr,ss_cold,55.5", "sfdr,ss_cold,55.5x", "not a number"),
    (values_path, "sfdr,ss_cold,55.5", "sfdr,ss_cold,nan", "not finite"),
    (values_path, "row,where,value", "row,place,value", "header"),
    (values_path, "dc,tt sample 1,0.05,uA,schematic", "dc,tt sample 1,0.05,uA", "fields"),
    (values_path, "sfdr,ff_hot,64,dB", "sfdr,ff_hot,64,mdB", "is in"),
    (values_path, "sfdr,ff_hot,64,dB,schematic", "sfdr,ff_hot,64,dB,schematic\nstray,tt,1,dB,schematic",
     "not in table.md"),
    (values_path, "sfdr,ff_hot,64,dB", "sfdr,ff_hot,66,dB", "Greatest"),
    (table_path, "| Row | Limit |", "| Name | Limit |", "header"),
    (table_path, "| at least 50 | 55.5 |", "| at least 45 | 55.5 |", "not the configuration's"),
    (table_path, "| met on the schematic |\n| DC", "|\n| DC", "cells"),
    (table_path, "SFDR over harmonics 2 to 9 at 50 kHz |", "SFDR over harmonics 2 to 9 |", "matches 0 rows"),
], ids=["value", "nan", "values_header", "fields", "unit", "stray_row", "disagrees", "table_header", "limit",
        "short_row", "unknown_row"])
def test_garbled_table_fails(runs, path, old, new, message):
    edit(path(runs), old, new)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.configuration_rows("stivra", runs, CONFIGS)


def test_datasheet_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# Title\n{datasheet.BEGIN}\n")
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.update(str(path), "block")


def test_main_reports_failure(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--datasheet", str(tmp_path / "none.md"), "--configs", CONFIGS]) == 1
    assert "is missing" in capsys.readouterr().err
