#!/usr/bin/env python3
"""Figures that the benches' post scripts compute from ngspice output."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def read_columns(path, columns, least=2):
    """Numeric table written by ngspice's wrdata, checked for its width."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}") from None
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    return table


def read_sparams(path):
    """Frequency and S11, S21, S12, S22 from wrdata S_1_1 S_2_1 S_1_2 S_2_2."""
    table = read_columns(path, 12)
    freq = table[:, 0]
    for block in range(1, 4):
        if not np.allclose(table[:, 3 * block], freq):
            raise MeasureError(f"{path}: frequency columns disagree")
    s = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4)]
    return freq, s[0], s[1], s[2], s[3]


def read_waves(path, count):
    """Time and count waveforms from wrdata with count vectors."""
    table = read_columns(path, 2 * count)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [table[:, 2 * k + 1] for k in range(count)]


# stability

def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12*S21 is zero, K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def stability_figures(freq, s11, s21, s12, s22, low=1e9, high=100e9):
    """Least K and largest abs(delta) between low and high."""
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if band.sum() < 2:
        raise MeasureError("fewer than two points in the stability band")
    if freq[band].min() > low * 1.01 or freq[band].max() < high * 0.99:
        raise MeasureError("the sweep does not span the stability band")
    k, delta = rollett(s11[band], s21[band], s12[band], s22[band])
    return float(k.min()), float(delta.max())


def resonance_margin(freq, z):
    """Least real part of a driving-point impedance where its reactance falls through zero.

    A node whose impedance turns from inductive to capacitive with a negative real part is a
    parallel resonance with net negative conductance, so it oscillates. None where the sweep holds
    no such crossing.
    """
    z = np.asarray(z)
    if len(z) < 2 or not np.all(np.isfinite(z)):
        raise MeasureError("impedance sweep is empty or not finite")
    reactance = z.imag
    values = []
    for index in range(len(z) - 1):
        if reactance[index] > 0 >= reactance[index + 1]:
            share = reactance[index] / (reactance[index] - reactance[index + 1])
            values.append(z.real[index] + share * (z.real[index + 1] - z.real[index]))
    return float(min(values)) if values else None


# compression

def tone_amplitude(time, wave, freq, start, stop):
    """Amplitude of the tone at freq in wave over a whole number of periods from start.

    The product of the wave and the tone's phasor is integrated by the trapezoidal rule on the
    simulator's own time points. Interpolating the wave onto a grid first would low-pass it: at
    10 points a period that reads 0.24 dB low.
    """
    period = 1.0 / freq
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 4:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s holds fewer than 4 periods")
    end = start + cycles * period
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the record")
    inside = (time > start) & (time < end)
    if inside.sum() < 4 * cycles:
        raise MeasureError(f"fewer than 4 time points a period in the window from {start:.3g} s")
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]])
    product = values * np.exp(-2j * math.pi * freq * (points - start))
    integral = np.sum((product[1:] + product[:-1]) * np.diff(points)) / 2
    return float(2 * abs(integral) / (end - start))


def dbm(amplitude, load=50.0):
    if amplitude <= 0:
        raise MeasureError("amplitude is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def transducer_gain_db(output_amplitude, source_amplitude, load=50.0, source=50.0):
    """Power into the load over the power available from the source."""
    if output_amplitude <= 0 or source_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    delivered = output_amplitude ** 2 / (2 * load)
    available = source_amplitude ** 2 / (8 * source)
    return 10 * math.log10(delivered / available)


def p1db_out(pin_dbm, pout_dbm):
    """Output power where gain has fallen 1 dB below the gain at the lowest input."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if len(pin) < 3 or len(pin) != len(pout) or not np.all(np.isfinite(pout)):
        raise MeasureError("need three or more finite levels of input and output power")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input levels must rise")
    gain = pout - pin
    target = gain[0] - 1.0
    for index in range(1, len(gain)):
        if gain[index] <= target:
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            level = pin[index - 1] + share * (pin[index] - pin[index - 1])
            return float(level + target)
    raise MeasureError(f"gain fell only {gain[0] - gain.min():.2f} dB, no 1 dB point")


# wake-up and trim

def crossing_time(time, wave, level):
    """First time that wave rises through level."""
    above = wave >= level
    for index in range(1, len(wave)):
        if above[index] and not above[index - 1]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise MeasureError(f"no rising crossing of {level:g}")


def settle_time(time, wave, start, tolerance=0.1, tail=0.05, final=None):
    """Time from start until wave stays within tolerance of its final value.

    The final value is the settled one where given, else the mean of the last tail of the record.
    """
    if start >= time[-1]:
        raise MeasureError("edge lies after the record")
    if final is None:
        final = float(np.mean(wave[time >= time[-1] - tail * (time[-1] - start)]))
    if final <= 0:
        raise MeasureError(f"settled value {final:g} is not positive")
    outside = np.abs(wave - final) > tolerance * final
    after = time > start
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    if last == len(time) - 1:
        raise MeasureError("still outside the band at the end of the record")
    return float(time[last + 1] - start)


def iq_error_pct(current, target):
    if not (target > 0 and math.isfinite(current)):
        raise MeasureError(f"bad current {current!r} or target {target!r}")
    return 100.0 * abs(current - target) / target


def trim_reads(untrimmed, trimmed, code):
    """Currents of the operating points after the search, once their pins are shown to be set.

    Each read is (current, code on the pins, EN, TRIM), pin levels as fractions of VDD. The
    untrimmed read must sit at code 10000, the trimmed one at the searched code, both with EN high
    and TRIM low.
    """
    searched = round(code)
    if not (abs(code - searched) < 0.05 and 0 <= searched <= 31):
        raise MeasureError(f"searched code {code:g} is not a 5-bit code")
    for name, read, expected in (("untrimmed", untrimmed, 16), ("trimmed", trimmed, searched)):
        current, pins, enable, trim = read
        if abs(pins - expected) > 0.05:
            raise MeasureError(f"{name} read at code {pins:g} on the pins, not {expected}")
        if not (enable > 0.9 and trim < 0.1):
            raise MeasureError(f"{name} read with EN at {enable:g} and TRIM at {trim:g} of VDD")
    return untrimmed[0], trimmed[0]


def held_error_pct(table, target):
    """Worst error of the held-code reads, rows of (temperature, VDD, current)."""
    if len(table) == 0:
        raise MeasureError("no held-code reads")
    errors = []
    for temp, vdd, current in table:
        errors.append(iq_error_pct(current, target))
        print(f"note: {temp:.0f} C, VDD {vdd:.3f} V: {current * 1e3:.3f} mA, {errors[-1]:.2f}%")
    return max(errors)


CROSS_TEMPS = (-40.0, 27.0, 125.0)
CROSS_VCC = (2.25, 2.75)
CROSS_VDD = (1.08, 1.32)


def held_cross_error_pct(table, target):
    """Worst error of the held-code reads at every crossing, rows of (temperature, VCC, VDD, current)."""
    wanted = [(t, c, d) for t in CROSS_TEMPS for c in CROSS_VCC for d in CROSS_VDD]
    seen = {}
    for temp, vcc, vdd, current in table:
        key = None
        for cross in wanted:
            if abs(temp - cross[0]) < 0.5 and abs(vcc - cross[1]) < 1e-3 and abs(vdd - cross[2]) < 1e-3:
                key = cross
        if key is None:
            raise MeasureError(f"read at {temp:g} C, VCC {vcc:g} V, VDD {vdd:g} V is no crossing")
        if key in seen:
            raise MeasureError(f"crossing {key} read twice")
        seen[key] = iq_error_pct(current, target)
    missing = [cross for cross in wanted if cross not in seen]
    if missing:
        raise MeasureError(f"crossings not read: {missing}")
    for (temp, vcc, vdd), error in seen.items():
        print(f"note: {temp:.0f} C, VCC {vcc:.2f} V, VDD {vdd:.2f} V: {error:.2f}%")
    return max(seen.values())


# command line for benches' post scripts

def probe_margins(path, names):
    if not names:
        raise MeasureError("no probe nodes named")
    table = read_columns(path, 3 * len(names))
    margins = []
    for k, name in enumerate(names):
        margin = resonance_margin(table[:, 3 * k], table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2])
        if margin is None:
            print(f"note: {name} has no parallel resonance in the sweep")
        else:
            print(f"note: {name} resonance margin {margin:.2f} ohm")
            margins.append(margin)
    if not margins:
        raise MeasureError("no probed node has a parallel resonance, so nothing was judged")
    print(f"node_margin_ohm = {min(margins):.3f}")


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: rfmeas.py stability|compression|gain|held|wakeup FILE ...")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    kind, path = argv[0], os.path.join(folder, argv[1])
    if kind == "stability":
        freq, s11, s21, s12, s22 = read_sparams(path)
        k_min, delta_max = stability_figures(freq, s11, s21, s12, s22)
        print(f"k_min = {k_min:.4f}")
        print(f"delta_max = {delta_max:.4f}")
        if len(argv) > 2:
            probe_margins(os.path.join(folder, argv[2]), argv[3:])
    elif kind == "compression":
        levels = read_columns(os.path.join(folder, argv[2]), 2, least=3)[:, 1]
        # tone frequency, ac gain, level length and settling time, one a row
        freq, ac_gain, step, settle = read_columns(os.path.join(folder, argv[3]), 2, least=4)[:4, 1]
        if not (freq > 0 and step > settle >= 0):
            raise MeasureError(f"tone {freq:g} Hz, level {step:g} s, settling {settle:g} s make no record")
        time, (vout,) = read_waves(path, 1)
        pout = []
        for index, level in enumerate(levels):
            pout.append(dbm(tone_amplitude(time, vout, freq, index * step + settle, (index + 1) * step)))
            print(f"note: pin {level:.2f} dBm pout {pout[-1]:.2f} dBm gain {pout[-1] - level:.2f} dB")
        print(f"p1db_out_dbm = {p1db_out(levels, pout):.3f}")
        print(f"note: lowest level's gain {pout[0] - levels[0]:.3f} dB, ac gain {ac_gain:.3f} dB")
        print(f"gain_ac_error_db = {abs(pout[0] - levels[0] - ac_gain):.3f}")
    elif kind == "gain":
        freq, start, stop, source = (float(x) for x in argv[2:6])
        time, (vout,) = read_waves(path, 1)
        print(f"gain_db = {transducer_gain_db(tone_amplitude(time, vout, freq, start, stop), source):.3f}")
    elif kind == "held":
        target = float(argv[2])
        table = read_columns(path, 6, least=2)[:, 1::2]
        print(f"iq_error_pct = {held_error_pct(table, target):.3f}")
        if len(argv) > 3:
            cross = read_columns(os.path.join(folder, argv[3]), 8, least=12)[:, 1::2]
            print(f"cross_error_pct = {held_cross_error_pct(cross, target):.3f}")
    elif kind == "wakeup":
        time, (enable, current) = read_waves(path, 2)
        edge = crossing_time(time, enable, 0.5 * float(np.max(enable)))
        final = None
        if len(argv) > 2:
            final = float(read_columns(os.path.join(folder, argv[2]), 2, least=1)[-1, 1])
            print(f"note: settled value {final * 1e3:.3f} mA from the operating point")
        print(f"t_settle_ns = {settle_time(time, current, edge, final=final) * 1e9:.3f}")
    else:
        raise MeasureError(f"unknown figure kind {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"rfmeas: {error}", file=sys.stderr)
        sys.exit(1)
