import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import plots  # noqa: E402

HEADER = "amp_code,ofs_code,amp_ua,dc_ua,sfdr_db\n"


def write_record(folder, third):
    """A main-bench record at tt: 50 uA peak, +0.2 uA DC and a third harmonic of `third` uA."""
    main = plots.main_bench
    time = np.arange(0, main.T_EN + main.FINAL_AFTER + 3 * main.PERIOD, 20e-9)
    phase = 2 * np.pi * main.F0 * time
    current = 1e-6 * (0.2 + 50 * np.sin(phase) + third * np.sin(3 * phase))
    path = folder / "stivra" / "spec" / "main" / "tt" / "corner.dat"
    path.parent.mkdir(parents=True)
    with open(path, "w") as handle:
        handle.write(" time i(vmp)\n")
        np.savetxt(handle, np.column_stack([time, current]))
    return str(folder)


def test_waveform_known_answer(tmp_path):
    # a third harmonic at -60 dBc: SFDR 60 dB and THD 0.1%, not 54 dB from a factor of 2
    runs = write_record(tmp_path, 0.05)
    figures = plots.waveform(runs, str(tmp_path / "plot.png"))
    assert figures["amp_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["dc_ua"] == pytest.approx(0.2, abs=1e-4)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.01)
    assert figures["thd_pct"] == pytest.approx(0.1, rel=1e-3)
    assert 0 < os.path.getsize(tmp_path / "plot.png") < 100_000


def test_waveform_without_record_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.waveform(str(tmp_path), str(tmp_path / "plot.png"))


def write_linearity(path, rows):
    path.write_text(HEADER + "".join(",".join(str(field) for field in row) + "\n" for row in rows))
    return str(path)


def test_linearity_table_in_either_order(tmp_path):
    rows = [(0, 0, 60.7, -3.9, 62.0), (15, 31, 40.5, 4.0, 61.0), (7, 16, 50.1, 0.1, 63.0)]
    forward = plots.read_linearity(write_linearity(tmp_path / "a.csv", rows))
    backward = plots.read_linearity(write_linearity(tmp_path / "b.csv", rows[::-1]))
    assert sorted(map(tuple, forward)) == sorted(map(tuple, backward))
    plots.linearity(str(tmp_path / "a.csv"), str(tmp_path / "plot.png"))
    assert 0 < os.path.getsize(tmp_path / "plot.png") < 100_000


@pytest.mark.parametrize("text, message", [
    ("amp,ofs,amp_ua,dc_ua,sfdr_db\n0,0,50,0,60\n", "header"),
    (HEADER + "0,0,50,0\n", "fields"),
    (HEADER + "0,0,fifty,0,60\n", "not a number"),
    (HEADER + "16,0,50,0,60\n", "outside"),
    (HEADER + "0,0,50,0,60\n0,0,51,0,60\n", "repeats"),
    (HEADER, "no rows"),
], ids=["header", "fields", "number", "code", "repeat", "empty"])
def test_garbled_linearity_fails(tmp_path, text, message):
    path = tmp_path / "linearity.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_linearity(str(path))


def test_missing_linearity_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.read_linearity(str(tmp_path / "linearity.csv"))
