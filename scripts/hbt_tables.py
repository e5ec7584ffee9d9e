#!/usr/bin/env python3
"""Current-density tables of the SG13G2 npn13G2 and npn13G2l HBTs.

Each device is biased at a set of emitter current densities at VCE = 1.0 V
(CE position) and 1.6 V (CB position), at tt and slow_hot, and its two-port
Y parameters give fT (from h21), fmax (from Mason's U) and MAG at 46.8 GHz.
The result is written to doc/hbt_tables.md.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

FREQ_BAND = 46.8e9
FREQ_EXTRAP = 20e9
EMITTER_WIDTH_UM = 0.07
EMITTER_LENGTH_UM = 0.9

# emitter current density, mA/um2 of drawn emitter (47 mA/um2 is 2.96 mA an npn13G2 emitter)
DENSITIES = [6.0, 12.0, 18.0, 24.0, 30.0, 36.0, 42.0, 47.0]

DEVICES = (
    [("npn13G2", {"Nx": nx}) for nx in (1, 2, 4, 6, 8, 10)]
    + [("npn13G2l", {"Nx": 1, "le": le}) for le in (1.0, 1.5, 2.0, 2.5)]
)

CORNERS = {
    "tt": {"hbt": "hbt_typ", "temp": 27},
    "slow_hot": {"hbt": "hbt_wcs", "temp": 125},
}

POSITIONS = {"CE": 1.0, "CB": 1.6}


class TableError(RuntimeError):
    pass


def emitter_area_um2(model, params):
    if model == "npn13G2":
        return params["Nx"] * EMITTER_WIDTH_UM * EMITTER_LENGTH_UM
    return params["Nx"] * EMITTER_WIDTH_UM * params["le"]


def device_label(model, params):
    if model == "npn13G2":
        return f"npn13G2 Nx={params['Nx']}"
    return f"npn13G2l le={params['le']:g}"


def instance_params(model, params):
    if model == "npn13G2":
        return f"Nx={params['Nx']}"
    return f"Nx={params['Nx']} le={params['le']:g}u"


def lib_line(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return f".lib {root}/cornerHBT.lib {CORNERS[corner]['hbt']}"


def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log or "Error" in log.split("Circuit:")[-1]:
        raise TableError(f"ngspice failed on {name} (rerun with --keep to inspect {folder / (name + '.log')})")
    return log


def read_columns(path):
    """wrdata with wr_singlescale writes the scale once, then every vector."""
    if not path.exists():
        raise TableError(f"missing output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise TableError(f"empty output {path}")
    return data[:, 0], data[:, 1:]


def bias_points():
    """Emitter current for each device and density."""
    return {
        (k, density): density * 1e-3 * emitter_area_um2(model, params)
        for k, (model, params) in enumerate(DEVICES)
        for density in DENSITIES
    }


def small_signal(corner, vce, points, folder):
    """Two copies of each biased device: AC drive on the base, then on the collector.

    The emitter is fed by a DC current and held at AC ground by a 1 F capacitor, and
    the collector follows the emitter at VCE above it. A base driven by a voltage or a
    current runs away thermally at 125 C and high density, and the operating point fails.
    """
    lines = [f"* y parameters {corner} vce={vce}", lib_line(corner), f".temp {CORNERS[corner]['temp']}"]
    keys = sorted(points)
    for n, (k, density) in enumerate(keys):
        model, params = DEVICES[k]
        inst = instance_params(model, params)
        for copy, base_ac, collector_ac in (("a", " ac 1", ""), ("b", "", " ac 1")):
            tag = f"{n}{copy}"
            lines += [
                f"ie{tag} e{tag} 0 dc {points[(k, density)]:.6e}",
                f"ce{tag} e{tag} 0 1",
                f"vb{tag} b{tag} 0 dc 0{base_ac}",
                f"ef{tag} f{tag} 0 e{tag} 0 1",
                f"vc{tag} c{tag} f{tag} dc {vce}{collector_ac}",
                f"x{tag} c{tag} b{tag} e{tag} e{tag} {model} {inst}",
            ]
    dc_vectors = " ".join(f"i(vc{n}a)" for n in range(len(keys)))
    ac_vectors = " ".join(f"i(vb{n}a) i(vc{n}a) i(vb{n}b) i(vc{n}b)" for n in range(len(keys)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata op.txt {dc_vectors}",
        # ngspice 45 returns a single point for "ac lin 2", so three are asked for
        f"ac lin 3 {FREQ_EXTRAP:g} {FREQ_BAND:g}",
        "set wr_complex",
        f"wrdata ac.txt {ac_vectors}",
        ".endc",
        ".end",
    ]
    name = f"ysweep_{corner}_{vce:g}"
    sub = folder / name
    sub.mkdir()
    run_ngspice("\n".join(lines) + "\n", sub, name)

    op = np.loadtxt(sub / "op.txt", skiprows=1, ndmin=2)
    ic_op = -(op[0, 1:] if op.shape[1] == len(keys) + 1 else op[0, :])
    if ic_op.size != len(keys):
        raise TableError(f"unexpected operating-point output in {name}")
    ac = np.loadtxt(sub / "ac.txt", skiprows=1, ndmin=2)
    if ac.shape[0] != 3 or ac.shape[1] != 1 + 8 * len(keys):
        raise TableError(f"unexpected AC output shape {ac.shape} in {name}")
    freq = ac[:, 0]
    # source currents flow into the + node, so the device currents are their negatives
    values = -(ac[:, 1::2] + 1j * ac[:, 2::2])

    rows = {}
    for n, key in enumerate(keys):
        y11, y21, y12, y22 = (values[:, 4 * n + j] for j in range(4))
        rows[key] = figures(freq, y11, y12, y21, y22, ic_op[n])
    return rows


def figures(freq, y11, y12, y21, y22, ic):
    h21 = np.abs(y21 / y11)
    denom = 4 * (y11.real * y22.real - y12.real * y21.real)
    if np.any(denom <= 0):
        raise TableError("Mason's U undefined (non-positive denominator)")
    mason_u = np.abs(y21 - y12) ** 2 / denom
    lo = 0
    hi = -1
    if abs(freq[lo] - FREQ_EXTRAP) > 1e6 or abs(freq[hi] - FREQ_BAND) > 1e6:
        raise TableError("AC frequencies do not match the table")
    ft = h21[lo] * freq[lo]
    fmax = np.sqrt(mason_u[lo]) * freq[lo]
    k_factor = (2 * y11.real * y22.real - (y12 * y21).real) / np.abs(y12 * y21)
    msg = np.abs(y21[hi] / y12[hi])
    if k_factor[hi] > 1:
        gain, stable = msg * (k_factor[hi] - np.sqrt(k_factor[hi] ** 2 - 1)), True
    else:
        gain, stable = msg, False
    result = {
        "ic_ma": ic * 1e3,
        "ft_ghz": ft / 1e9,
        "fmax_ghz": fmax / 1e9,
        "mag_db": 10 * np.log10(gain),
        "stable": stable,
    }
    for key, value in result.items():
        if key != "stable" and not np.isfinite(value):
            raise TableError(f"figure {key} is not finite")
    return result


def write_tables(results, output):
    out = [
        "Generated by scripts/hbt_tables.py. Do not edit by hand.",
        "",
        "# HBT current-density tables",
        "",
        "Every device was simulated in ngspice with the kit's VBIC models and self-heating on. "
        "The emitter is fed by a DC current and grounded at AC, the collector sits at VCE above the emitter "
        "and the substrate is tied to the emitter, so the two-port is the common-emitter one. "
        f"fT is |h21| x f and fmax is sqrt(U) x f, both taken at {FREQ_EXTRAP / 1e9:g} GHz "
        "and extrapolated at -20 dB/dec, with U Mason's unilateral gain. "
        f"MAG is the maximum available gain at {FREQ_BAND / 1e9:g} GHz, or the maximum stable gain "
        "(marked MSG) where K is below 1. Density J is the emitter current over the drawn emitter "
        f"area ({EMITTER_WIDTH_UM} um x {EMITTER_LENGTH_UM} um an npn13G2 emitter, {EMITTER_WIDTH_UM} um x le "
        "for npn13G2l), and IC is the collector current that results. "
        "The row at each device's peak fmax is marked with a star.",
        "",
        "## Peak fmax",
        "",
        "| Device | " + " | ".join(f"{c} {p}" for c in CORNERS for p in POSITIONS) + " |",
        "|---|" + "---|" * (len(CORNERS) * len(POSITIONS)),
    ]
    for k, (model, params) in enumerate(DEVICES):
        cells = []
        for corner in CORNERS:
            for vce in POSITIONS.values():
                rows = results[(corner, vce)]
                best = max(DENSITIES, key=lambda d: rows[(k, d)]["fmax_ghz"])
                cells.append(f"{rows[(k, best)]['fmax_ghz']:.0f} GHz at J={best:g}")
        out.append(f"| {device_label(model, params)} | " + " | ".join(cells) + " |")
    out += [
        "",
    ]
    for corner in CORNERS:
        for position, vce in POSITIONS.items():
            temp = CORNERS[corner]["temp"]
            out += [f"## {corner}, {position} position (VCE = {vce} V, {temp} C)", ""]
            for k, (model, params) in enumerate(DEVICES):
                rows = results[(corner, vce)]
                best = max(DENSITIES, key=lambda d: rows[(k, d)]["fmax_ghz"])
                out += [
                    f"### {device_label(model, params)}",
                    "",
                    "| J (mA/um2) | IC (mA) | IC an emitter (mA) | fT (GHz) | fmax (GHz) | MAG at 46.8 GHz (dB) | peak fmax |",
                    "|---|---|---|---|---|---|---|",
                ]
                for density in DENSITIES:
                    row = rows[(k, density)]
                    per_emitter = row["ic_ma"] / params["Nx"]
                    mag = f"{row['mag_db']:.1f}" + ("" if row["stable"] else " (MSG)")
                    mark = "*" if density == best else ""
                    out.append(
                        f"| {density:g} | {row['ic_ma']:.3f} | {per_emitter:.3f} | {row['ft_ghz']:.0f} "
                        f"| {row['fmax_ghz']:.0f} | {mag} | {mark} |"
                    )
                out.append("")
    output.write_text("\n".join(out))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument(
        "--output",
        type=Path,
        default=Path(__file__).resolve().parent.parent / "doc" / "hbt_tables.md",
    )
    parser.add_argument("--keep", action="store_true", help="keep the ngspice run folder")
    args = parser.parse_args()

    folder = Path(tempfile.mkdtemp(prefix="hbt_tables_"))
    try:
        results = {}
        for corner in CORNERS:
            for vce in POSITIONS.values():
                points = bias_points()
                results[(corner, vce)] = small_signal(corner, vce, points, folder)
        args.output.parent.mkdir(parents=True, exist_ok=True)
        write_tables(results, args.output)
    except (TableError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"hbt_tables: {error}", file=sys.stderr)
        return 1
    finally:
        if not args.keep:
            subprocess.run(["rm", "-rf", str(folder)], check=False)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
