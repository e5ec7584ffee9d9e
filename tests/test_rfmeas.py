import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "rfmeas.py")


def run_script(*args, folder=CASES):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT, *args], env=environment, capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


# Rollett K and delta

def test_rollett_matched_attenuator():
    # 6 dB matched pad: K = (1 + 0.0625) / 0.5, abs(delta) = 0.25
    half = np.array([0.5 + 0j])
    zero = np.array([0j])
    k, delta = rfmeas.rollett(zero, half, half, zero)
    assert k[0] == pytest.approx(2.125, rel=1e-9)
    assert delta[0] == pytest.approx(0.25, rel=1e-9)


def test_rollett_potentially_unstable():
    # S11 = S22 = 0.9, S21 = 2, S12 = 0.1: delta = 0.61, K = (1 - 1.62 + 0.3721) / 0.4
    k, delta = rfmeas.rollett(np.array([0.9]), np.array([2.0]), np.array([0.1]), np.array([0.9]))
    assert delta[0] == pytest.approx(0.61, rel=1e-9)
    assert k[0] == pytest.approx(-0.6198, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_stability_picks_worst_in_either_order(order):
    freq = np.array([1e9, 50e9, 100e9])
    s21 = np.array([0.5, 0.5, 0.5], dtype=complex)
    s12 = np.array([0.5, 0.5, 0.5], dtype=complex)
    s11 = np.array([0.0, 0.3, 0.6], dtype=complex)[::order]
    s22 = np.zeros(3, dtype=complex)
    k_min, delta_max = rfmeas.stability_figures(freq, s11, s21, s12, s22)
    k_all, delta_all = rfmeas.rollett(s11, s21, s12, s22)
    assert k_min == pytest.approx(k_all.min())
    assert k_min == pytest.approx((1 - 0.36 + 0.0625) / 0.5)
    assert delta_max == pytest.approx(delta_all.max())


def test_stability_ignores_points_outside_band():
    freq = np.array([0.5e9, 1e9, 100e9, 120e9])
    s = np.array([0.5, 0.5, 0.5, 0.5], dtype=complex)
    s11 = np.array([0.99, 0, 0, 0.99], dtype=complex)
    k_min, _ = rfmeas.stability_figures(freq, s11, s, s, np.zeros(4, dtype=complex))
    assert k_min == pytest.approx(2.125)


def test_stability_refuses_short_sweep():
    freq = np.array([1e9, 40e9])
    s = np.full(2, 0.5 + 0j)
    with pytest.raises(MeasureError):
        rfmeas.stability_figures(freq, s, s, s, s)


def test_stability_script_reads_case_file():
    result = run_script("stability", "sparams_pad.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "k_min") == pytest.approx(2.125, rel=1e-3)
    assert figure(result.stdout, "delta_max") == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("case", ["sparams_garbled.txt", "sparams_short_row.txt", "no_such_file.txt"])
def test_stability_script_fails_on_bad_input(case):
    result = run_script("stability", case)
    assert result.returncode != 0
    assert "k_min" not in result.stdout


# resonance check

def parallel_rlc(freq, resistance, inductance, capacitance):
    w = 2 * math.pi * freq
    return 1 / (1 / resistance + 1 / (1j * w * inductance) + 1j * w * capacitance)


def test_resonance_margin_reads_resistance_at_resonance():
    freq = np.linspace(10e9, 90e9, 801)
    z = parallel_rlc(freq, 200.0, 0.2e-9, 0.1e-12)
    assert rfmeas.resonance_margin(freq, z) == pytest.approx(200.0, rel=0.01)


def test_resonance_margin_negative_conductance_is_negative():
    freq = np.linspace(10e9, 90e9, 801)
    z = parallel_rlc(freq, -150.0, 0.2e-9, 0.1e-12)
    assert rfmeas.resonance_margin(freq, z) == pytest.approx(-150.0, rel=0.01)


def test_resonance_margin_capacitive_only_has_no_resonance():
    freq = np.linspace(1e9, 100e9, 100)
    z = 30.0 + 1 / (1j * 2 * math.pi * freq * 1e-12)
    assert rfmeas.resonance_margin(freq, z) is None


def test_probe_margin_fails_when_no_node_resonates(tmp_path):
    freq = np.linspace(1e9, 100e9, 100)
    z = 30.0 + 1 / (1j * 2 * math.pi * freq * 1e-12)
    np.savetxt(tmp_path / "zprobe.txt", np.column_stack([freq, z.real, z.imag]))
    (tmp_path / "stability.txt").write_text(open(os.path.join(CASES, "sparams_pad.txt")).read())
    result = run_script("stability", "stability.txt", "zprobe.txt", "only", folder=str(tmp_path))
    assert result.returncode != 0
    assert "node_margin_ohm" not in result.stdout


def test_resonance_margin_refuses_nan():
    with pytest.raises(MeasureError):
        rfmeas.resonance_margin(np.array([1e9, 2e9]), np.array([1 + 1j, np.nan]))


# compression

def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.3e-12, 0.7e-12, 60000))
    wave = 0.3 * np.sin(2 * math.pi * 46.8e9 * time + 0.4) + 0.1 * np.sin(2 * math.pi * 93.6e9 * time) + 1.2
    amplitude = rfmeas.tone_amplitude(time, wave, 46.8e9, 2e-9, 20e-9)
    assert amplitude == pytest.approx(0.3, rel=0.01)


def test_tone_amplitude_refuses_window_outside_record():
    time = np.linspace(0, 10e-9, 10000)
    with pytest.raises(MeasureError):
        rfmeas.tone_amplitude(time, np.sin(time), 46.8e9, 5e-9, 20e-9)


def test_dbm_of_one_volt_peak_in_fifty_ohm():
    assert rfmeas.dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def test_p1db_interpolates_between_levels():
    pin = [-25, -15, -14, -13, -12, -11]
    gain = [20.0, 19.9, 19.6, 19.2, 18.6, 18.0]
    pout = [p + g for p, g in zip(pin, gain)]
    # gain reaches 19.0 a third of the way from -13 to -12 dBm of input
    assert rfmeas.p1db_out(pin, pout) == pytest.approx(-13 + 1 / 3 + 19.0, abs=1e-9)


def test_p1db_uses_first_crossing_not_a_later_one():
    pin = [-20, -10, -9, -8, -7]
    gain = [15.0, 13.5, 14.5, 13.0, 12.0]
    pout = [p + g for p, g in zip(pin, gain)]
    # 14.0 is crossed between -20 and -10 dBm: -20 + 10 * (1.0 / 1.5)
    assert rfmeas.p1db_out(pin, pout) == pytest.approx(-20 + 10 / 1.5 + 14.0, abs=1e-9)


def test_p1db_refuses_no_compression():
    with pytest.raises(MeasureError):
        rfmeas.p1db_out([-20, -10, -5], [0, 10, 15])


def test_p1db_refuses_falling_levels():
    with pytest.raises(MeasureError):
        rfmeas.p1db_out([-10, -20, -5], [10, 0, 12])


def compression_record(folder, gains, freq=46.8e9, step=5e-9, sample=0.5e-12):
    levels = [-25.0, -15.0, -14.0, -13.0, -12.0, -11.0]
    time = np.arange(0, step * len(levels), sample)
    amplitude = np.zeros_like(time)
    for index, (level, gain) in enumerate(zip(levels, gains)):
        watts = 1e-3 * 10 ** ((level + gain) / 10)
        amplitude[(time >= index * step)] = math.sqrt(2 * 50 * watts)
    wave = amplitude * np.sin(2 * math.pi * freq * time)
    np.savetxt(folder / "out.txt", np.column_stack([time, wave]))
    np.savetxt(folder / "levels.txt", np.column_stack([np.arange(len(levels)), levels]))


def test_compression_script_on_synthetic_record(tmp_path):
    compression_record(tmp_path, [20.0, 19.9, 19.6, 19.2, 18.6, 18.0])
    (tmp_path / "tone.txt").write_text("0 46.8e9\n1 20.3\n2 5e-9\n3 1e-9\n")
    result = run_script("compression", "out.txt", "levels.txt", "tone.txt", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "p1db_out_dbm") == pytest.approx(6.333, abs=0.05)
    assert figure(result.stdout, "gain_ac_error_db") == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("ac_gain", [19.6, 20.4])
def test_compression_gain_error_is_a_magnitude(tmp_path, ac_gain):
    compression_record(tmp_path, [20.0, 19.9, 19.6, 19.2, 18.6, 18.0])
    (tmp_path / "tone.txt").write_text(f"0 46.8e9\n1 {ac_gain}\n2 5e-9\n3 1e-9\n")
    result = run_script("compression", "out.txt", "levels.txt", "tone.txt", folder=str(tmp_path))
    assert figure(result.stdout, "gain_ac_error_db") == pytest.approx(0.4, abs=0.01)


def test_compression_reads_the_tone_at_its_own_frequency(tmp_path):
    # a tone 0.7% off 46.8 GHz, 1 ps samples: read at the wrong frequency it loses its amplitude
    compression_record(tmp_path, [20.0, 19.9, 19.6, 19.2, 18.6, 18.0], freq=46.4686e9, sample=1e-12)
    (tmp_path / "tone.txt").write_text("0 46.4686e9\n1 20.0\n2 5e-9\n3 1e-9\n")
    result = run_script("compression", "out.txt", "levels.txt", "tone.txt", folder=str(tmp_path))
    assert figure(result.stdout, "gain_ac_error_db") == pytest.approx(0.0, abs=0.01)
    (tmp_path / "tone.txt").write_text("0 46.8e9\n1 20.0\n2 5e-9\n3 1e-9\n")
    result = run_script("compression", "out.txt", "levels.txt", "tone.txt", folder=str(tmp_path))
    assert figure(result.stdout, "gain_ac_error_db") > 3


@pytest.mark.parametrize("tone", ["0 46.8e9\n1 20\n2 5e-9\n", "0 -46.8e9\n1 20\n2 5e-9\n3 1e-9\n",
                                  "0 46.8e9\n1 x\n2 5e-9\n3 1e-9\n", "0 46.8e9\n1 20\n2 1e-9\n3 5e-9\n"])
def test_compression_refuses_a_bad_tone_file(tmp_path, tone):
    compression_record(tmp_path, [20.0, 19.9, 19.6, 19.2, 18.6, 18.0])
    (tmp_path / "tone.txt").write_text(tone)
    result = run_script("compression", "out.txt", "levels.txt", "tone.txt", folder=str(tmp_path))
    assert result.returncode != 0
    assert "p1db_out_dbm" not in result.stdout


def test_tone_amplitude_exact_at_ten_points_a_period():
    # 2 ps samples of a 46.8 GHz tone; linear interpolation onto a grid would read 2.8% low
    time = np.arange(0, 5e-9, 2e-12)
    wave = 0.5 * np.sin(2 * math.pi * 46.8e9 * time + 1.1) + 0.9
    assert rfmeas.tone_amplitude(time, wave, 46.8e9, 1e-9, 4e-9) == pytest.approx(0.5, rel=2e-3)


def test_tone_amplitude_refuses_too_few_points():
    time = np.arange(0, 5e-9, 8e-12)
    with pytest.raises(MeasureError):
        rfmeas.tone_amplitude(time, np.sin(2 * math.pi * 46.8e9 * time), 46.8e9, 1e-9, 4e-9)


# wake-up settling

def test_settle_time_of_first_order_step():
    tau, edge = 5e-9, 10e-9
    time = np.linspace(0, 200e-9, 20001)
    current = np.where(time > edge, 25e-3 * (1 - np.exp(-(time - edge) / tau)), 0.0)
    # within 10 % once exp(-t/tau) < 0.1
    assert rfmeas.settle_time(time, current, edge) == pytest.approx(tau * math.log(10), rel=0.01)


def test_settle_time_takes_last_exit_of_a_ringing_step():
    edge = 0.0
    time = np.linspace(0, 400e-9, 40001)
    current = 1e-3 * (1 - np.exp(-time / 40e-9) * np.cos(2 * math.pi * time / 50e-9))
    expected = 40e-9 * math.log(10)
    assert rfmeas.settle_time(time, current, edge) == pytest.approx(expected, abs=13e-9)
    assert rfmeas.settle_time(time, current, edge) > 60e-9


def test_settle_time_against_a_given_settled_value():
    # a record that creeps on after the edge: against the true 25 mA it settles late, against
    # its own tail (24 mA at 200 ns) early
    edge = 0.0
    time = np.linspace(0, 200e-9, 20001)
    current = 25e-3 * (1 - np.exp(-time / 5e-9)) - 2e-3 * np.exp(-time / 60e-9)
    late = rfmeas.settle_time(time, current, edge, final=25e-3)
    early = rfmeas.settle_time(time, current, edge)
    assert late > early
    # inside 10% of 25 mA once 25 e^-t/5n + 2 e^-t/60n < 2.5 (mA)
    grid = np.linspace(0, 200e-9, 200001)
    error = 25 * np.exp(-grid / 5e-9) + 2 * np.exp(-grid / 60e-9)
    assert late == pytest.approx(grid[np.argmax(error < 2.5)], abs=0.05e-9)


def test_wakeup_script_uses_settled_file(tmp_path):
    time = np.linspace(0, 400e-9, 4001)
    enable = np.where(time >= 50e-9, 1.2, 0.0)
    current = np.where(time >= 50e-9, 20e-3 * (1 - np.exp(-(time - 50e-9) / 10e-9)), 0.0)
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, enable, time, current]))
    (tmp_path / "settled.txt").write_text("0 25e-3\n")
    # against 25 mA the record never gets within 10%, so the script must fail
    result = run_script("wakeup", "wake.txt", "settled.txt", folder=str(tmp_path))
    assert result.returncode != 0
    (tmp_path / "settled.txt").write_text("0 20e-3\n")
    result = run_script("wakeup", "wake.txt", "settled.txt", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "t_settle_ns") == pytest.approx(10 * math.log(10), abs=0.2)


def test_settle_time_refuses_edge_after_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        rfmeas.settle_time(time, np.ones(11), 20e-9)


def test_crossing_time_finds_rising_edge_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([1.2, 0.0, 0.0, 1.2, 1.2])
    assert rfmeas.crossing_time(time, wave, 0.6) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        rfmeas.crossing_time(time, wave[::-1] * 0, 0.6)


def test_wakeup_script_fails_on_missing_column(tmp_path):
    np.savetxt(tmp_path / "wake.txt", np.column_stack([np.arange(5.0), np.arange(5.0)]))
    result = run_script("wakeup", "wake.txt", folder=str(tmp_path))
    assert result.returncode != 0
    assert "t_settle_ns" not in result.stdout


# quiescent current error

@pytest.mark.parametrize("current, expected", [(26.5e-3, 6.0), (23.5e-3, 6.0), (25e-3, 0.0), (12.5e-3, 50.0)])
def test_iq_error_pct_is_symmetric_and_scaled(current, expected):
    assert rfmeas.iq_error_pct(current, 25e-3) == pytest.approx(expected)


@pytest.mark.parametrize("current, target", [(float("nan"), 25e-3), (25e-3, 0.0), (25e-3, -1.0)])
def test_iq_error_pct_refuses_bad_input(current, target):
    with pytest.raises(MeasureError):
        rfmeas.iq_error_pct(current, target)


@pytest.mark.parametrize("order", [1, -1])
def test_probe_margin_reports_worst_node_in_either_order(tmp_path, order):
    freq = np.linspace(10e9, 90e9, 801)
    nodes = [parallel_rlc(freq, 300.0, 0.2e-9, 0.1e-12), parallel_rlc(freq, -80.0, 0.3e-9, 0.05e-12)][::order]
    columns = []
    for z in nodes:
        columns += [freq, z.real, z.imag]
    np.savetxt(tmp_path / "zprobe.txt", np.column_stack(columns))
    (tmp_path / "stability.txt").write_text(open(os.path.join(CASES, "sparams_pad.txt")).read())
    result = run_script("stability", "stability.txt", "zprobe.txt", "first", "second", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "node_margin_ohm") == pytest.approx(-80.0, rel=0.02)


def test_probe_margin_fails_on_missing_node_columns(tmp_path):
    freq = np.linspace(10e9, 90e9, 11)
    np.savetxt(tmp_path / "zprobe.txt", np.column_stack([freq, freq * 0 + 1, freq * 0]))
    (tmp_path / "stability.txt").write_text(open(os.path.join(CASES, "sparams_pad.txt")).read())
    result = run_script("stability", "stability.txt", "zprobe.txt", "first", "second", folder=str(tmp_path))
    assert result.returncode != 0
    assert "node_margin_ohm" not in result.stdout


# transient gain and trim current

def test_transducer_gain_of_matched_through_is_zero_db():
    # a matched through line halves the source's open-circuit voltage
    assert rfmeas.transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert rfmeas.transducer_gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-9)
    assert rfmeas.transducer_gain_db(0.05, 1.0) == pytest.approx(-20.0, abs=1e-9)


def test_gain_script_on_synthetic_tone(tmp_path):
    time = np.arange(0, 10e-9, 0.4e-12)
    wave = 0.2 * np.sin(2 * math.pi * 46.8e9 * time) + 2.4
    np.savetxt(tmp_path / "out.txt", np.column_stack([time, wave]))
    result = run_script("gain", "out.txt", "46.8e9", "2e-9", "10e-9", "0.01", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "gain_db") == pytest.approx(20 * math.log10(2 * 0.2 / 0.01), abs=0.05)


# reads as (current, code on the pins, EN, TRIM)
UNTRIMMED = (0.0285, 16.0, 1.0, 0.0)


def test_trim_reads_returns_untrimmed_then_trimmed():
    untrimmed, trimmed = rfmeas.trim_reads(UNTRIMMED, (0.0251, 11.0, 1.0, 0.0), 11.0)
    assert (untrimmed, trimmed) == (0.0285, 0.0251)
    assert rfmeas.iq_error_pct(untrimmed, 25e-3) == pytest.approx(14.0)
    assert rfmeas.iq_error_pct(trimmed, 25e-3) == pytest.approx(0.4)


def test_trim_reads_accepts_pin_levels_near_the_rails():
    _, trimmed = rfmeas.trim_reads((0.0285, 16.00003, 0.99, 0.002), (0.0235, 31.00002, 0.998, 1e-9), 30.99998)
    assert trimmed == 0.0235


@pytest.mark.parametrize("untrimmed, trimmed, code", [
    (UNTRIMMED, (0.025, 10.0, 1.0, 0.0), 11.0),        # trimmed read off the searched code
    ((0.0285, 0.0, 1.0, 0.0), (0.025, 11.0, 1.0, 0.0), 11.0),   # untrimmed read not at 10000
    ((0.025, 11.0, 1.0, 0.0), (0.0285, 16.0, 1.0, 0.0), 11.0),  # reads swapped
    (UNTRIMMED, (0.025, 10.5, 1.0, 0.0), 10.5),        # search ended between codes
    (UNTRIMMED, (0.025, 32.0, 1.0, 0.0), 32.0),        # beyond 5 bits
    (UNTRIMMED, (0.025, -1.0, 1.0, 0.0), -1.0),
    (UNTRIMMED, (0.025, 11.0, 0.0, 0.0), 11.0),        # EN low
    ((0.0285, 16.0, 1.0, 1.0), (0.025, 11.0, 1.0, 0.0), 11.0),  # TRIM high
])
def test_trim_reads_fail_when_a_read_is_not_at_its_code(untrimmed, trimmed, code):
    with pytest.raises(MeasureError):
        rfmeas.trim_reads(untrimmed, trimmed, code)


# held-code reads

@pytest.mark.parametrize("order", [1, -1])
def test_held_script_reports_worst_read_in_either_order(tmp_path, order):
    # rows as wrdata writes them: (scale, temperature, scale, VDD, scale, current)
    rows = [[2.25, -40, 2.25, 1.08, 2.25, 23.0e-3], [2.25, -40, 2.25, 1.32, 2.25, 25.5e-3]][::order]
    np.savetxt(tmp_path / "held.txt", np.array(rows))
    result = run_script("held", "held.txt", "25e-3", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "iq_error_pct") == pytest.approx(8.0, abs=1e-3)


def test_held_script_takes_the_current_column_not_the_supply(tmp_path):
    # a high read at 125 C must not be taken from the temperature or VDD columns
    np.savetxt(tmp_path / "held.txt", np.array([[2.75, 125, 2.75, 1.32, 2.75, 26.0e-3],
                                                [2.75, 125, 2.75, 1.08, 2.75, 25.0e-3]]))
    result = run_script("held", "held.txt", "25e-3", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "iq_error_pct") == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("text", ["", "2.25 -40 2.25 1.08 2.25 0.023\n",
                                  "2.25 -40 2.25 1.08 2.25 0.023\n2.25 -40 2.25 1.32 0.0255\n",
                                  "2.25 -40 2.25 1.08 2.25 0.023\n2.25 -40 2.25 1.32 2.25 nan\n"])
def test_held_script_fails_on_missing_or_garbled_reads(tmp_path, text):
    (tmp_path / "held.txt").write_text(text)
    result = run_script("held", "held.txt", "25e-3", folder=str(tmp_path))
    assert result.returncode != 0
    assert "iq_error_pct" not in result.stdout


def cross_rows(current_at):
    # rows as wrdata writes them: (scale, temperature, scale, VCC, scale, VDD, scale, current)
    rows = []
    for temp in (-40, 27, 125):
        for vcc in (2.25, 2.75):
            for vdd in (1.08, 1.32):
                rows.append([vdd, temp, vdd, vcc, vdd, vdd, vdd, current_at(temp, vcc, vdd)])
    return rows


def write_held(tmp_path, cross):
    np.savetxt(tmp_path / "held.txt", np.array([[1.08, 27, 1.08, 1.08, 1.08, 25.0e-3],
                                                [1.32, 27, 1.32, 1.32, 1.32, 25.0e-3]]))
    np.savetxt(tmp_path / "held_cross.txt", np.array(cross))


@pytest.mark.parametrize("order", [1, -1])
def test_held_cross_reports_worst_crossing_in_either_order(tmp_path, order):
    # 125 C, 2.75 V, 1.32 V reads 26.5 mA (6%), -40 C, 2.25 V, 1.08 V reads 24 mA (4%)
    def current(temp, vcc, vdd):
        if (temp, vcc, vdd) == (125, 2.75, 1.32):
            return 26.5e-3
        if (temp, vcc, vdd) == (-40, 2.25, 1.08):
            return 24.0e-3
        return 25.1e-3
    write_held(tmp_path, cross_rows(current)[::order])
    result = run_script("held", "held.txt", "25e-3", "held_cross.txt", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "iq_error_pct") == pytest.approx(0.0, abs=1e-3)
    assert figure(result.stdout, "cross_error_pct") == pytest.approx(6.0, abs=1e-3)


def test_held_cross_takes_the_current_not_the_supplies(tmp_path):
    write_held(tmp_path, cross_rows(lambda temp, vcc, vdd: 24.5e-3))
    result = run_script("held", "held.txt", "25e-3", "held_cross.txt", folder=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "cross_error_pct") == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("change", ["drop", "twice", "off_grid", "nan", "short_row"])
def test_held_cross_fails_on_missing_or_garbled_crossings(tmp_path, change):
    rows = cross_rows(lambda temp, vcc, vdd: 25.0e-3)
    if change == "drop":
        rows = rows[:-1]
    elif change == "twice":
        rows[-1] = rows[0][:]
    elif change == "off_grid":
        rows[3][3] = 2.5
    elif change == "nan":
        rows[5][7] = float("nan")
    write_held(tmp_path, rows)
    if change == "short_row":
        text = (tmp_path / "held_cross.txt").read_text().splitlines()
        text[2] = " ".join(text[2].split()[:7])
        (tmp_path / "held_cross.txt").write_text("\n".join(text) + "\n")
    result = run_script("held", "held.txt", "25e-3", "held_cross.txt", folder=str(tmp_path))
    assert result.returncode != 0
    assert "cross_error_pct" not in result.stdout


def test_held_cross_fails_without_its_file(tmp_path):
    np.savetxt(tmp_path / "held.txt", np.array([[1.08, 27, 1.08, 1.08, 1.08, 25.0e-3],
                                                [1.32, 27, 1.32, 1.32, 1.32, 25.0e-3]]))
    result = run_script("held", "held.txt", "25e-3", "held_cross.txt", folder=str(tmp_path))
    assert result.returncode != 0
    assert "cross_error_pct" not in result.stdout


def test_held_script_fails_without_its_file(tmp_path):
    result = run_script("held", "held.txt", "25e-3", folder=str(tmp_path))
    assert result.returncode != 0
    assert "iq_error_pct" not in result.stdout
