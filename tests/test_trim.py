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


def test_stopped_finds_a_transient_stop_only(tmp_path):
    log = tmp_path / "search1.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3.45e-08, timestep = 2.5e-21\n")
    assert trim.stopped(str(log))
    log.write_text("Error: measure  t_done  when(WHEN) : out of interval\n")
    assert not trim.stopped(str(log))
    assert not trim.stopped(str(tmp_path / "search2.log"))
