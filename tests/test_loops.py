import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "loops.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import loops  # noqa: E402


def two_pole(freq, gain, first, second, sign=1):
    return sign * gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def expected_margin(gain):
    """Margin of an analytic loop on a grid far finer than the script's."""
    freq = np.logspace(2, 11, 200001)
    values = gain(freq)
    index = np.argmin(np.abs(np.abs(values) - 1))
    return 180 + np.degrees(np.unwrap(np.angle(values)))[index], freq[index]


def write_runs(folder, cell, freq, loop, side, other):
    """Files of the two ac runs for a loop gain seen through unequal impedances on the two sides.

    With the loop as a transconductance from the input side into the return side, Tv = Zb (g + 1/Za)
    and Ti = Za (g + 1/Zb), whose combination is g Za Zb / (Za + Zb) = loop.
    """
    transconductance = loop * (side + other) / (side * other)
    tv = other * (transconductance + 1 / side)
    ti = side * (transconductance + 1 / other)
    for kind, value in (("voltage", 1 / (1 + tv)), ("current", ti / (1 + ti))):
        rows = np.column_stack([freq, value.real, value.imag])
        np.savetxt(folder / f"loop_{cell}_{kind}.txt", rows)


def run_margin(folder, *cells):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, "margin", *cells], capture_output=True, text=True, env=environment)


def figure(result):
    for line in result.stdout.splitlines():
        if line.startswith("phase_margin_deg = "):
            return float(line.split(" = ")[1])
    raise AssertionError(result.stdout + result.stderr)


FREQ = np.logspace(2, 11, 181)
SIDE = 2e3 / (1 + 1j * FREQ / 3e8)
OTHER = 500.0 + 0 * FREQ


def test_known_margin(tmp_path):
    loop = two_pole(FREQ, 100, 1e6, 1e8)
    write_runs(tmp_path, "cell", FREQ, loop, SIDE, OTHER)
    result = run_margin(tmp_path, "cell")
    assert result.returncode == 0, result.stderr
    value, crossing = expected_margin(lambda f: two_pole(f, 100, 1e6, 1e8))
    # 100 with poles at 1 MHz and 100 MHz: crossover at 78.6 MHz, 52.6 degrees
    assert figure(result) == pytest.approx(value, abs=0.3)
    assert value == pytest.approx(52.6, abs=0.2)
    assert crossing == pytest.approx(78.6e6, rel=0.01)
    assert "crossover 78." in result.stdout


def test_voltage_run_alone_would_differ():
    # the test impedances are unequal enough that Tv alone is a different loop
    loop = two_pole(FREQ, 100, 1e6, 1e8)
    transconductance = loop * (SIDE + OTHER) / (SIDE * OTHER)
    tv = OTHER * (transconductance + 1 / SIDE)
    assert abs(loops.margin(FREQ, tv)[0] - loops.margin(FREQ, loop)[0]) > 5


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_least_margin_in_either_order(tmp_path, order):
    write_runs(tmp_path, "fast", FREQ, two_pole(FREQ, 300, 1e6, 1e8), SIDE, OTHER)
    write_runs(tmp_path, "slow", FREQ, two_pole(FREQ, 30, 1e6, 1e8), SIDE, OTHER)
    result = run_margin(tmp_path, *order)
    assert result.returncode == 0, result.stderr
    worst, _ = expected_margin(lambda f: two_pole(f, 300, 1e6, 1e8))
    assert figure(result) == pytest.approx(worst, abs=0.3)
    assert "least margin in fast" in result.stdout


def test_positive_feedback_has_no_margin(tmp_path):
    write_runs(tmp_path, "cell", FREQ, two_pole(FREQ, 100, 1e6, 1e8, sign=-1), SIDE, OTHER)
    result = run_margin(tmp_path, "cell")
    assert result.returncode == 0, result.stderr
    # the same loop with its sign swapped is 127 degrees past the critical point
    assert figure(result) == pytest.approx(52.6 - 180, abs=0.5)
    assert "positive feedback" in result.stdout


def test_break_off_the_loop_fails(tmp_path):
    write_runs(tmp_path, "cell", FREQ, two_pole(FREQ, 0.5, 1e6, 1e8), SIDE, OTHER)
    result = run_margin(tmp_path, "cell")
    assert result.returncode != 0
    assert "not in a loop" in result.stderr


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, "cell", FREQ, two_pole(FREQ, 100, 1e6, 1e8), SIDE, OTHER)
    os.remove(tmp_path / "loop_cell_current.txt")
    result = run_margin(tmp_path, "cell")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "phase_margin_deg" not in result.stdout


@pytest.mark.parametrize("damage", ["text", "columns", "nan"])
def test_garbled_run_fails(tmp_path, damage):
    write_runs(tmp_path, "cell", FREQ, two_pole(FREQ, 100, 1e6, 1e8), SIDE, OTHER)
    path = tmp_path / "loop_cell_voltage.txt"
    lines = path.read_text().splitlines()
    lines[5] = {"text": "Error: no such vector", "columns": lines[5] + " 0.0", "nan": "1e4 nan 0"}[damage]
    path.write_text("\n".join(lines) + "\n")
    result = run_margin(tmp_path, "cell")
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def copy(tmp_path, *breaks, cells="loop_cells.sp", top="loop_top"):
    output = tmp_path / "copy.sp"
    result = subprocess.run([sys.executable, SCRIPT, "copy", str(output), "--cells", os.path.join(CASES, cells),
                             "--top", top, "--instance", "xdut", "--frequencies", "dec 20 100 100G", *breaks],
                            capture_output=True, text=True)
    return result, output


def test_break_in_ngspice_gives_the_known_loop(tmp_path):
    result, output = copy(tmp_path, "loop_cell.r3.1")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "r3 loop_a n3 1k" in text
    assert ".subckt loop_top_loops n1 gnd" in text
    assert text.index(".param r_load=1k") < text.index(".subckt")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"loop test\n.include {output}\nxdut n1 0 loop_top_loops\n.end\n")
    simulated = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert simulated.returncode == 0, simulated.stdout[-2000:]
    measured = run_margin(tmp_path, "loop_cell")
    assert measured.returncode == 0, measured.stderr

    # loop of the cells: gm1 gm5 Z1 (Z2 || (r3 + Z4)) Z4 / (r3 + Z4)
    def analytic(freq):
        z1 = 1e3 / (1 + 2j * np.pi * freq * 1e3 * 159e-12)
        z2 = 1e3 / (1 + 2j * np.pi * freq * 1e3 * 1.59e-12)
        z4 = 1e3 / (1 + 2j * np.pi * freq * 1e3 * 0.159e-12)
        branch = 1e3 + z4
        return 10e-3 * 10e-3 * z1 * (z2 * branch / (z2 + branch)) * z4 / branch

    value, _ = expected_margin(analytic)
    assert figure(measured) == pytest.approx(value, abs=0.5)
    assert f"low-frequency loop gain {abs(analytic(np.array([100.0]))[0]):.3g}" in measured.stdout


def test_unknown_instance_fails(tmp_path):
    result, output = copy(tmp_path, "loop_cell.r9.1")
    assert result.returncode != 0
    assert "no instance r9" in result.stderr
    assert not output.exists()


def test_unknown_terminal_fails(tmp_path):
    result, _ = copy(tmp_path, "loop_cell.g1.x")
    assert result.returncode != 0


def test_cell_not_below_top_fails(tmp_path):
    result, _ = copy(tmp_path, "loop_cell.r3.1", top="loop_cell")
    assert result.returncode != 0
