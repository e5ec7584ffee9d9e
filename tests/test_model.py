import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_quadratic_known_answer():
    codes = (0, 16, 31)
    values = [3 - 2 * x + 0.5 * x * x for x in codes]
    c0, c1, c2 = model.quadratic(codes, values)
    assert c0 == pytest.approx(3)
    assert c1 == pytest.approx(-2)
    assert c2 == pytest.approx(0.5)


def test_quadratic_needs_three_distinct_finite_points():
    with pytest.raises(MeasureError):
        model.quadratic((0, 16, 16), [1, 2, 3])
    with pytest.raises(MeasureError):
        model.quadratic((0, 16), [1, 2])
    with pytest.raises(MeasureError):
        model.quadratic((0, 16, 31), [1, float("nan"), 3])


def test_rapp_fit_recovers_its_parameters_in_any_order():
    a_lin = np.array([0.6, 0.9, 1.3])
    a_out = model.rapp(a_lin, 1.1, 2.5)
    a_sat, p = model.fit_rapp(a_lin, a_out)
    assert a_sat == pytest.approx(1.1, rel=0.01)
    assert p == pytest.approx(2.5, rel=0.02)
    a_sat, p = model.fit_rapp(a_lin[::-1], a_out[::-1])
    assert a_sat == pytest.approx(1.1, rel=0.01)
    # a knee twice as sharp is told apart
    assert model.fit_rapp(a_lin, model.rapp(a_lin, 1.1, 5.0))[1] == pytest.approx(5.0, rel=0.02)


def test_rapp_fit_refuses_levels_that_are_not_compressed():
    # one level compressed only
    with pytest.raises(MeasureError):
        model.fit_rapp([0.5, 1.0], [0.5, 0.9])
    # a level slightly above linear is left out, not refused
    a_sat, p = model.fit_rapp([0.3, 0.9, 1.3], [0.3003] + list(model.rapp(np.array([0.9, 1.3]), 1.1, 2.5)))
    assert a_sat == pytest.approx(1.1, rel=0.01)
    with pytest.raises(MeasureError):
        model.fit_rapp([0.1, 0.2], [0.0999, 0.1998])
    with pytest.raises(MeasureError):
        model.fit_rapp([0.5], [0.4])
    with pytest.raises(MeasureError):
        model.fit_rapp([0.5, 1.0], [0.45, float("nan")])


def test_rapp_p1db_is_where_gain_falls_one_db():
    a_sat, p = 1.2, 2.0
    ratio = 10 ** (-1 / 20)
    # bisection on the law itself
    low, high = 1e-3, 10.0
    for _ in range(200):
        mid = (low + high) / 2
        if model.rapp(mid, a_sat, p) / mid > ratio:
            low = mid
        else:
            high = mid
    expected = 10 * math.log10((ratio * low) ** 2 / 100 / 1e-3)
    assert model.rapp_p1db_dbm(a_sat, p) == pytest.approx(expected, abs=1e-6)
    # twice the saturation amplitude is 6 dB more
    assert model.rapp_p1db_dbm(2 * a_sat, p) - model.rapp_p1db_dbm(a_sat, p) == pytest.approx(6.02, abs=0.01)


def test_source_amplitude():
    # 10 dBm into 50 ohm is 1 V peak at the load, 2 V of source
    assert model.source_amplitude(10) == pytest.approx(2.0)


def test_read_values():
    log = "Circuit: x\nMODEL iout_0 0.0213\nnote\nMODEL s21_t 26.02\n"
    assert model.read_values(log) == {"iout_0": 0.0213, "s21_t": 26.02}
    for bad in ("MODEL iout_0\n", "MODEL iout_0 abc\n", "MODEL a 1\nMODEL a 2\n", "MODEL a nan\n",
                "MODEL a 1 2\n"):
        with pytest.raises(MeasureError):
            model.read_values(bad)
    with pytest.raises(MeasureError):
        model.need({"a": 1.0}, "a", "b")


def test_params_round_trip_and_garbled_files(tmp_path):
    params = {name: float(k + 1) for k, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "model.params"
    model.write_params(path, params, "tt")
    assert model.read_params(str(path)) == params
    lines = path.read_text().splitlines()
    (tmp_path / "short.params").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        model.read_params(str(tmp_path / "short.params"))
    (tmp_path / "bad.params").write_text("\n".join(lines) + "\ni_out0 x\n")
    with pytest.raises(MeasureError):
        model.read_params(str(tmp_path / "bad.params"))
    (tmp_path / "unknown.params").write_text("\n".join(lines) + "\nnokit 1\n")
    with pytest.raises(MeasureError):
        model.read_params(str(tmp_path / "unknown.params"))
    with pytest.raises(MeasureError):
        model.read_params(str(tmp_path / "missing.params"))


def test_model_card_names_every_parameter():
    params = {name: 1.0 for name in model.PARAMETERS}
    card = model.model_card(params)
    for name in model.PARAMETERS:
        assert f" {name}=1" in card


def test_bias_copy_replaces_the_comparator_only():
    copy = model.bias_copy(ROOT)
    assert ".subckt elmpa47_bias" in copy
    assert "trim_cmp" not in copy.split(".subckt elmpa47_bias")[1].split(".ends")[0]
    assert "Vrep_probe rep 0 dc {v_rep}" in copy
    assert "Vihalf_probe ihalf 0 dc {v_ihalf}" in copy


def test_bias_copy_fails_without_one_comparator(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "elmpa47.sp").write_text(".subckt elmpa47 a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(MeasureError):
        model.bias_copy(str(tmp_path))


def write_wake(folder, delay, tau_rise, settled, edge=10e-9):
    time = np.linspace(0, 170e-9, 6801)
    enable = np.where(time > edge, 1.2, 0.0)
    t = np.clip(time - edge - delay, 0, None)
    current = settled * (1 - np.exp(-t / tau_rise))
    np.savetxt(folder / "wake.txt", np.column_stack([time, enable, time, current]))


def test_enable_fit_of_a_delayed_pole(tmp_path):
    write_wake(tmp_path, 20e-9, 3e-9, 0.025)
    tau_delay, tau_rise, half, settle = model.wake_fit(str(tmp_path), 0.025)
    assert tau_delay * math.log(2) == pytest.approx(20e-9, rel=0.01)
    assert tau_rise == pytest.approx(3e-9, rel=0.02)
    assert settle == pytest.approx(20e-9 + 3e-9 * math.log(10), rel=0.01)
    # the delay and the rise told apart
    write_wake(tmp_path, 6e-9, 10e-9, 0.025)
    tau_delay, tau_rise, _, _ = model.wake_fit(str(tmp_path), 0.025)
    assert tau_delay * math.log(2) == pytest.approx(6e-9, rel=0.02)
    assert tau_rise == pytest.approx(10e-9, rel=0.02)


def test_enable_fit_refuses_what_it_cannot_fit(tmp_path):
    # a pole with no delay
    write_wake(tmp_path, 0.0, 10e-9, 0.025)
    with pytest.raises(MeasureError):
        model.wake_fit(str(tmp_path), 0.025)
    # a settled value that the record never reaches
    write_wake(tmp_path, 20e-9, 3e-9, 0.025)
    with pytest.raises(MeasureError):
        model.wake_fit(str(tmp_path), 0.05)
    with pytest.raises(MeasureError):
        model.wake_fit(str(tmp_path / "none"), 0.025)

def test_header_supplies(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n.param vdd=1.32\n.param vcc=2.25\n")
    assert model.header_supplies(str(path)) == (1.32, 2.25)
    path.write_text("* tt\n.param vdd=1.32\n")
    with pytest.raises(MeasureError):
        model.header_supplies(str(path))
    with pytest.raises(MeasureError):
        model.header_supplies(str(tmp_path / "none.spice"))


def test_read_codes_needs_every_code():
    log = "".join(f"CODE{c} iout {0.02 + c * 1e-4}\nCODE{c} icc 0.02\nCODE{c} s21 {25 + c / 100}\n" for c in range(32))
    table = model.read_codes(log)
    assert table[31]["iout"] == pytest.approx(0.0231)
    assert table[0]["s21"] == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        model.read_codes(log.replace("CODE7 s21", "CODE7 x s21"))
    with pytest.raises(MeasureError):
        model.read_codes("".join(line + "\n" for line in log.splitlines() if not line.startswith("CODE12 ")))
