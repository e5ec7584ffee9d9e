import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

SEARCH_LOG = """\
t_done              =  1.151200e-06
iref_over_vcc_mv    =  1.134673e+01 at=  4.430232e-08
code_final = 12
t_done_ns = 1151.2
lv_vg_max_v = 1.54605
note: lv MOS worst gate xdut.xcmp.xp_sw
"""


def test_figures_reads_plain_lines_only():
    values = trim.figures(SEARCH_LOG)
    assert values["code_final"] == 12
    assert values["t_done_ns"] == pytest.approx(1151.2)
    assert values["t_done"] == pytest.approx(1.1512e-6)
    assert values["lv_vg_max_v"] == pytest.approx(1.54605)
    assert "iref_over_vcc_mv" not in values


@pytest.mark.parametrize("log", ["code_final = 12\ncode_final = 13\n", "code_final = twelve\n"])
def test_figures_fail_on_repeated_or_garbled_lines(log):
    with pytest.raises(MeasureError):
        trim.figures(log)


def test_read_table_gives_both_reads_in_order(tmp_path):
    # wrdata of a two-point dc sweep: the select source's value, then each vector
    path = tmp_path / "read.txt"
    path.write_text("0 0.0285 0 16 0 1 0 0\n1 0.0251 1 11 1 1 1 0\n")
    first, second = trim.read_table(str(path))
    assert list(first) == [0.0285, 16, 1, 0]
    assert list(second) == [0.0251, 11, 1, 0]


@pytest.mark.parametrize("text", ["", "0 0.0285 0 16 0 1 0 0\n", "0 0.0285 0 16 0 1 0 0\n1 0.0251 1 11 1 1 1\n",
                                  "0 0.0285 0 16 0 1 0 0\n1 0.0251 1 11 1 1 1 0\n1 0.0251 1 11 1 1 1 0\n",
                                  "0 0.0285 0 16 0 1 0 0\n1 nan 1 11 1 1 1 0\n"])
def test_read_table_fails_on_missing_or_garbled_reads(tmp_path, text):
    path = tmp_path / "read.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trim.read_table(str(path))


def test_read_table_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        trim.read_table(str(tmp_path / "read.txt"))


def test_run_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        trim.main(["run"])


@pytest.mark.parametrize("text, phase", [
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xdut.xpre.xce\n", "start"),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.45e-08, timestep = 2.5e-21: trouble\n", "wake"),
    ("doAnalyses: TRAN:  Timestep too small; time = 4.60891e-07, timestep = 2.5e-21: trouble\n", "search"),
    ("Error: measure  t_done  when(WHEN) : out of interval\n", None),
])
def test_stop_phase_tells_where_a_search_stopped(tmp_path, text, phase):
    log = tmp_path / "search1.log"
    log.write_text(text)
    assert trim.stop_phase(str(log)) == phase


def test_stop_phase_of_a_missing_log_or_garbled_time(tmp_path):
    assert trim.stop_phase(str(tmp_path / "search2.log")) is None
    log = tmp_path / "search1.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 4.6e-07x, timestep = 2.5e-21\n")
    with pytest.raises(MeasureError):
        trim.stop_phase(str(log))


def fake_ngspice(tmp_path, monkeypatch, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "search1.sp"
    deck.write_text("* deck\n")
    return str(deck), str(tmp_path / "search1.log")


def test_ngspice_ends_a_run_that_hangs_after_an_aborted_transient(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small; initial timepoint'\n"
                                                    "echo 'run simulation(s) aborted'\nexec sleep 600\n")
    with pytest.raises(MeasureError, match="aborted"):
        trim.ngspice(deck, log)
    assert trim.stop_phase(log) == "start"


def test_ngspice_returns_the_log_of_a_run_that_ends(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch, "echo 'code_final = 12'\n")
    assert trim.figures(trim.ngspice(deck, log))["code_final"] == 12


@pytest.mark.parametrize("body", ["echo 'code_final = 12'\nexit 3\n", "echo 'Error: no such vector'\n"])
def test_ngspice_fails_on_an_exit_code_or_an_error_line(tmp_path, monkeypatch, body):
    deck, log = fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(MeasureError):
        trim.ngspice(deck, log)


@pytest.mark.parametrize("index, op, fine, phase, following", [
    (0, 0, False, "start", (0, 1, False)),      # operating point: the same wake-up with noopiter
    (0, 1, False, "start", (0, 2, False)),      # then with gmin 1e-11
    (0, 2, False, "start", (1, 2, False)),      # the last setting stays, the wake-up moves on
    (0, 0, False, "search", (0, 0, True)),      # in the search: the same wake-up, 1 ns steps
    (0, 0, True, "search", (1, 0, True)),
    (2, 1, False, "wake", (3, 1, False)),       # in the wake-up: the wake-up setting moves only
    (5, 0, False, "start", (5, 1, False)),      # the last wake-up still gets each extra try
    (5, 0, False, "search", (5, 0, True)),
    (5, 2, True, "start", None),
    (5, 2, True, "search", None),
    (5, 0, False, "wake", None),
])
def test_next_try_moves_through_each_setting_once(index, op, fine, phase, following):
    assert len(trim.WAKE_TRIES) == 6 and len(trim.OP_TRIES) == 3
    assert trim.next_try(index, op, fine, phase) == following
