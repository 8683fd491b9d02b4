import os
import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from stivra import ngspice

DECKS = os.path.join(CASES, "ngspice")


@pytest.fixture
def deck(tmp_path, monkeypatch):
    """A copy of a case deck in its own folder, run on one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    monkeypatch.setenv("SPICE_USERINIT_DIR", DECKS)

    def copy(name):
        path = tmp_path / name
        shutil.copy(os.path.join(DECKS, name), path)
        return str(path)
    return copy


def read(name):
    with open(os.path.join(DECKS, name)) as handle:
        return handle.read()


# clean run
def test_clean_deck_passes(deck):
    path = deck("clean.sp")
    output = ngspice.run(path, data=["clean.dat"])
    assert re.search(r"(?m)^peak += +5\.0+e-01 ", output)
    with open(path[:-3] + ".log") as handle:
        assert handle.read() == output
    table = ngspice.read_table(os.path.join(os.path.dirname(path), "clean.dat"))
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"].max() == pytest.approx(0.5)


def test_log_and_folder_can_be_given(deck, tmp_path):
    path = deck("clean.sp")
    work = tmp_path / "work"
    work.mkdir()
    log = str(tmp_path / "named.log")
    ngspice.run(path, log=log, data=["clean.dat"], cwd=str(work))
    assert os.path.getsize(work / "clean.dat") > 0
    assert os.path.getsize(log) > 0


# each kind of error
@pytest.mark.parametrize("name, kind", [
    ("singular.sp", "singular matrix"),
    ("timestep.sp", "time step too small"),
    ("measure.sp", "failed measurement"),
    ("dot_measure.sp", "failed measurement"),
    ("netlist_syntax.sp", "dropped netlist line"),
    ("control_syntax.sp", "syntax error"),
    ("operating_point.sp", "operating point that did not converge"),
    ("vector.sp", "missing vector"),
])
def test_error_fails(deck, name, kind):
    path = deck(name)
    with pytest.raises(ngspice.SpiceError, match=kind) as raised:
        ngspice.run(path)
    assert str(raised.value).startswith(name[:-3] + ":")
    assert os.path.exists(path[:-3] + ".log")


def test_exit_code_fails(deck):
    with pytest.raises(ngspice.SpiceError, match="exited with 3"):
        ngspice.run(deck("exit_code.sp"))


def test_missing_table_fails(deck):
    with pytest.raises(ngspice.SpiceError, match="wrote no .*absent.dat"):
        ngspice.run(deck("clean.sp"), data=["clean.dat", "absent.dat"])


def test_stale_table_fails(deck):
    path = deck("clean.sp")
    stale = os.path.join(os.path.dirname(path), "old.dat")
    shutil.copy(os.path.join(DECKS, "table.dat"), stale)
    with pytest.raises(ngspice.SpiceError, match="wrote no"):
        ngspice.run(path, data=["old.dat"])
    assert not os.path.exists(stale)


def test_missing_ngspice_fails(deck, monkeypatch):
    path = deck("clean.sp")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ngspice.SpiceError, match="did not start"):
        ngspice.run(path)


# good logs and their warnings
@pytest.mark.parametrize("name", ["whole_circuit.log", "stability_core.log"])
def test_good_logs_pass(name):
    ngspice.check(read(name), name)


def test_title_words_pass():
    ngspice.check("Circuit: * singular matrix and timestep too small\nNote: done\n", "title")


@pytest.mark.parametrize("line", [
    "Error: no such vector q",
    "ERROR: fatal error in ngspice, exit(1)",
    "foo: no such command available in ngspice",
    "Undefined parameter [width]",
    "Too few parameters for subcircuit type \"two\" (instance: xx1)",
    "unrecognized parameter (bar) - ignored",
])
def test_error_lines_fail(line):
    text = read("whole_circuit.log") + line + "\n"
    with pytest.raises(ngspice.SpiceError, match="^trim: ngspice reported"):
        ngspice.check(text, "trim")


# tables
def test_table_reads():
    table = ngspice.read_table(os.path.join(DECKS, "table.dat"))
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert len(table["time"]) == 71
    assert np.all(np.diff(table["time"]) > 0)
    assert table["v(a)"].max() == pytest.approx(1.0)


@pytest.mark.parametrize("old, new, message", [
    (" 1.00000000e-12  0.00000000e+00  0.00000000e+00 \n", " 1.00000000e-12  0.00000000e+00 \n", "2 columns"),
    (" 1.00000000e-12  0.00000000e+00", " 1.00000000e-12  0.0000000xe+00", "not a row of numbers"),
    (" 1.00000000e-12  0.00000000e+00", " 1.00000000e-12  nan", "NaN"),
    (" time            v(a)            v(b)", " time            v(b)            v(b)", "twice"),
    (" time            v(a)            v(b)           \n", "", "no header"),
], ids=["columns", "number", "nan", "complex", "header"])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = read("table.dat")
    assert old in text
    path = tmp_path / "garbled.dat"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.read_table(str(path))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time            v(a)\n", "no rows"),
], ids=["empty", "header_only"])
def test_short_table_fails(tmp_path, text, message):
    path = tmp_path / "short.dat"
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.read_table(str(path))


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="No such file"):
        ngspice.read_table(str(tmp_path / "absent.dat"))


# paused run in pipe mode
def test_session_pauses_alters_and_resumes(deck):
    path = deck("paused.sp")
    session = ngspice.Session(path, path[:-3] + ".log")
    try:
        session.command("delete all", "stop when time > 5u", "tran 10n 1m 0 10n")
        session.command("alter @v1[pwl] = [ 0 0 1u 0 1.002u 1 6u 1 6.002u 0 ]")
        session.command("delete all", "stop when time > 10u", "resume")
        output = session.command("meas tran before find v(b) at=5.9u", "meas tran after find v(b) at=10u")
    finally:
        session.close()
    before = float(re.search(r"(?m)^before += +(\S+)", output).group(1))
    after = float(re.search(r"(?m)^after += +(\S+)", output).group(1))
    assert before == pytest.approx(1 - np.exp(-4.9), abs=2e-3)
    assert after == pytest.approx(before * np.exp(-4.0), rel=0.02)


def points_by_pause(session, stops, options):
    """Time points in each stretch of a paused run, with `options` set at each pause."""
    counts = []
    for index, until in enumerate(stops):
        session.command("delete all", f"stop when time > {until:.9g}", "resume" if index else "run")
        output = session.command("let n = length(time)", 'echo "points $&n"')
        counts.append(int(re.search(r"(?m)^points (\d+)$", output).group(1)))
        if index < len(options):
            session.command(options[index])
    return np.diff([0] + counts)


def test_step_control_set_while_paused_holds(deck):
    """The main bench's fine windows: tolerances set at a pause hold once the run resumes."""
    path = deck("step_control.sp")
    session = ngspice.Session(path, path[:-3] + ".log")
    try:
        coarse, fine, again = points_by_pause(session, [20e-6, 40e-6, 60e-6],
                                              ["option trtol=1 chgtol=1e-14", "option trtol=7 chgtol=1e-13"])
    finally:
        session.close()
    assert fine > 1.3 * again
    assert fine > 1.2 * coarse


def test_session_fails_on_an_error(deck):
    path = deck("paused.sp")
    session = ngspice.Session(path, path[:-3] + ".log")
    try:
        session.command("delete all", "stop when time > 2u", "tran 10n 1m 0 10n")
        with pytest.raises(ngspice.SpiceError, match="failed measurement"):
            session.command("meas tran late find v(b) at=50u")
    finally:
        session.close()


def test_session_fails_when_ngspice_leaves(deck):
    path = deck("paused.sp")
    session = ngspice.Session(path, path[:-3] + ".log")
    try:
        with pytest.raises(ngspice.SpiceError, match="ngspice"):
            session.command("quit", "echo never")
    finally:
        session.close()
