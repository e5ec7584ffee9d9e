import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "scripts", "logic.py")

KNOWN = {"i_rep0", "i_rep1", "i_rep2", "i_half", "i_res", "v_iref"}
REPLICA = {"i_rep0": 5e-3, "i_rep1": 80e-6, "i_rep2": -0.1e-6, "i_half": 40e-6}


def table(prefix, values, end):
    return "\n".join([*(f"{prefix}{code} {value}" for code, value in values.items()), end, ""])


def thresholds(values=None):
    values = values if values is not None else {code: f"{5e-3 + code * 80e-6:.12e}" for code in range(32)}
    return "garbage before\n" + table("threshold ", values, "replica_tb: end")


def crossings(values=None):
    values = values if values is not None else {code: f"{5e-3 + code * 80e-6:.12e}" for code in range(32)}
    lines = [f"crossing_{code:02d} = {value}" for code, value in values.items()]
    return "\n".join(["coarse              =  5.29e-03", *lines, "va_check: end", ""])


# model parameters

def test_va_parameters_names():
    text = "  parameter real i_rep0 = 5.33e-3;\n  parameter real a_sat = 1.2 from (0:inf);\n  real x;\n"
    assert logic.va_parameters(text) == ["i_rep0", "a_sat"]


def test_va_parameters_none_raises():
    with pytest.raises(LogicError):
        logic.va_parameters("module m; endmodule\n")


def test_va_parameters_of_the_model():
    with open(os.path.join(ROOT, "model", "elmpa47.va")) as model:
        names = logic.va_parameters(model.read())
    assert set(logic.REPLICA_NAMES) <= set(names)


def test_params_known_answer():
    text = "# made by: a test\n\ni_rep0  5.33e-3  # trailing\ni_rep1 0.0818e-3\ni_rep2 -0.043e-6\ni_half 40e-6\n"
    values = logic.parse_params(text, KNOWN)
    assert values == {"i_rep0": 5.33e-3, "i_rep1": 0.0818e-3, "i_rep2": -0.043e-6, "i_half": 40e-6}


def test_params_of_the_project():
    with open(os.path.join(ROOT, "model", "elmpa47.va")) as model:
        names = logic.va_parameters(model.read())
    with open(os.path.join(ROOT, "tests", "cases", "model_tt.params")) as params:
        values = logic.parse_params(params.read(), names)
    assert 60e-6 < logic.lsb(values) < 100e-6


@pytest.mark.parametrize("text", [
    "i_rep0 5.33e-3\ni_rep1 0.0818e-3\ni_rep2 -0.043e-6\n",                          # i_half missing
    "i_rep0 5.33e-3\ni_rep1 0.0818e-3\ni_rep2 -0.043e-6\ni_half 40e-6\ni_rep1 1e-3\n",  # twice
    "i_rep0 5.33e-3\ni_rep1 0.0818e-3\ni_rep2 -0.043e-6\ni_half 40e-6\ni_rep3 1\n",     # not in the model
    "i_rep0 5.33e-3\ni_rep1 0.0818e-3 A\ni_rep2 -0.043e-6\ni_half 40e-6\n",             # three words
    "i_rep0 5.33m\ni_rep1 0.0818e-3\ni_rep2 -0.043e-6\ni_half 40e-6\n",                 # suffix
    "i_rep0 = 5.33e-3\ni_rep1 0.0818e-3\ni_rep2 -0.043e-6\ni_half 40e-6\n",
    "i_rep0 5.33e-3\ni_rep1 -0.0818e-3\ni_rep2 -0.043e-6\ni_half 40e-6\n",             # falling replica
    "",
])
def test_params_garbled_raise(text):
    with pytest.raises(LogicError):
        logic.parse_params(text, KNOWN)


# bench result lines

def test_bench_known_answer():
    text = "FAIL 100: x 3.0: code 2 is not the nearest\nctrl_tb: searches 311 checks 58000 failures 7\n"
    assert logic.parse_bench(text) == (311, 58000, 7)


@pytest.mark.parametrize("text", [
    "",
    "ctrl_tb: searches 311 checks 58000\n",
    "ctrl_tb: searches 311 checks 58000 failures x\n",
    "ctrl_tb: searches 280 checks 58000 failures 0\n",     # sweep cut short
    "ctrl_tb: searches 311 checks 5 failures 7\n",
    "ctrl_tb: searches 311 checks 58000 failures 0\nctrl_tb: searches 311 checks 58000 failures 0\n",
])
def test_bench_garbled_raise(text):
    with pytest.raises(LogicError):
        logic.parse_bench(text)


def test_reset_known_answer():
    text = "UNKNOWN 11000, rst_n fell: code 1xxxx en 0 trim 0 cmp_clk 0 done x\nctrl_reset_tb: samples 128 unknowns 5\n"
    assert logic.parse_reset(text) == (128, 5)


@pytest.mark.parametrize("text", [
    "",
    "ctrl_reset_tb: samples 0 unknowns 0\n",
    "ctrl_reset_tb: samples 128 unknowns -1\n",
    "ctrl_reset_tb: samples 128\n",
])
def test_reset_garbled_raise(text):
    with pytest.raises(LogicError):
        logic.parse_reset(text)


# thresholds and crossings

def test_thresholds_known_answer():
    values = logic.parse_thresholds(thresholds())
    assert values[0] == pytest.approx(5e-3, rel=1e-12)
    assert values[31] == pytest.approx(7.48e-3, rel=1e-12)


def test_threshold_none():
    values = {code: f"{5e-3 + code * 80e-6:.12e}" for code in range(32)}
    values[7] = "none"
    assert logic.parse_thresholds(thresholds(values))[7] is None


def test_crossings_known_answer_and_no_crossing():
    values = {code: f"{5e-3 + code * 80e-6:.12e}" for code in range(32)}
    values[4] = "-1.000000000000e+00"
    parsed = logic.parse_crossings(crossings(values))
    assert parsed[5] == pytest.approx(5.4e-3, rel=1e-12)
    assert parsed[4] is None


def text_without(code, make):
    values = {c: f"{5e-3 + c * 80e-6:.12e}" for c in range(32) if c != code}
    return make(values)


@pytest.mark.parametrize("make", [thresholds, crossings])
def test_code_missing_raises(make):
    with pytest.raises(LogicError):
        (logic.parse_thresholds if make is thresholds else logic.parse_crossings)(text_without(12, make))


def test_code_twice_raises():
    text = thresholds() + "threshold 3 5.2e-3\n"
    with pytest.raises(LogicError):
        logic.parse_thresholds(text)


def test_code_out_of_range_raises():
    values = {code: "5e-3" for code in range(32)}
    values[32] = "5e-3"
    with pytest.raises(LogicError):
        logic.parse_thresholds(thresholds(values))


def test_garbled_value_raises():
    values = {code: "5e-3" for code in range(32)}
    values[9] = "5e-3x"
    with pytest.raises(LogicError):
        logic.parse_crossings(crossings(values))
    values[9] = "nan"
    with pytest.raises(LogicError):
        logic.parse_crossings(crossings(values))


def test_no_end_line_raises():
    with pytest.raises(LogicError):
        logic.parse_crossings(crossings().replace("va_check: end", ""))
    with pytest.raises(LogicError):
        logic.parse_thresholds(thresholds().replace("replica_tb: end", ""))


# comparison

def test_lsb_known_answer():
    assert logic.lsb(REPLICA) == pytest.approx(80e-6 - 31 * 0.1e-6, rel=1e-12)


def test_compare_agrees():
    sv = {code: 5e-3 + code * 80e-6 for code in range(32)}
    misses, worst = logic.compare(sv, dict(sv), 80e-6)
    assert misses == []
    assert worst[1] == 0


def test_compare_tolerance_both_signs():
    sv = {code: 5e-3 + code * 80e-6 for code in range(32)}
    va = dict(sv)
    va[3] += 0.02 * 80e-6           # twice the tolerance, above
    va[20] -= 0.02 * 80e-6          # below
    va[25] += 0.005 * 80e-6         # half the tolerance
    misses, worst = logic.compare(sv, va, 80e-6)
    assert misses == [3, 20]


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_compare_worst_either_order(first, second):
    sv = {code: 5e-3 + code * 80e-6 for code in range(32)}
    va = dict(sv)
    va[10] += first * 80e-6
    va[11] -= second * 80e-6
    _, (code, error) = logic.compare(sv, va, 80e-6)
    assert code == (10 if first > second else 11)
    assert error == pytest.approx(max(first, second), rel=1e-6)


def test_compare_no_crossing_is_a_miss():
    sv = {code: 5e-3 + code * 80e-6 for code in range(32)}
    va = dict(sv)
    va[31] = None
    misses, worst = logic.compare(sv, va, 80e-6)
    assert misses == [31]
    assert worst == (31, math.inf)


def test_deck_code_pins():
    deck = logic.va_deck(REPLICA).splitlines()
    assert deck.count("pre_osdi build/elmpa47.osdi") == 1
    assert sum(line.startswith("print crossing_") for line in deck) == 32
    # code 5 = 00101: the block before its print sets CODE2 and CODE0 high
    block = deck[deck.index("print crossing_04") + 1:deck.index("print crossing_05")]
    assert block[:5] == ["alter vc4 dc=0", "alter vc3 dc=0", "alter vc2 dc=1.2", "alter vc1 dc=0", "alter vc0 dc=1.2"]
    model = next(line for line in deck if line.startswith(".model"))
    assert "i_rep2=-1e-07" in model and "i_half=4e-05" in model


# runs that must fail

def test_missing_tool_raises(tmp_path):
    runner = logic.Runner(tmp_path)
    with pytest.raises(LogicError):
        runner.tool("nokit", ["nokit-simulator", "-b"])


def test_failing_tool_raises(tmp_path):
    runner = logic.Runner(tmp_path)
    with pytest.raises(LogicError):
        runner.tool("crash", [sys.executable, "-c", "import sys; print('x = 1'); sys.exit(3)"])


def test_missing_project_files_exit_nonzero(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "run", str(tmp_path / "out")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


# the whole run: Icarus, ngspice and build/elmpa47.osdi (make build), about 3 s

def test_run_passes(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "run", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]
