#!/usr/bin/env python3
"""Loop-gain copies of the cells and the phase margin of each bias loop."""

import argparse
import glob
import os
import sys

import numpy as np

from rfmeas import MeasureError, read_columns
from stress import NetlistError, split_instance, subcircuit_bodies

TERMINALS = {
    "npn13g2": "c b e s",
    "npn13g2l": "c b e s",
    "sg13_lv_nmos": "d g s b",
    "sg13_lv_pmos": "d g s b",
}
SUFFIX = "_loops"
# node names of the generated break, inside the broken cell
SIDE = "loop_a"
VOLTAGE = "vloop"
CURRENT = "iloop"


class LoopError(Exception):
    pass


# break insertion

def parse_break(text):
    parts = text.split(".")
    if len(parts) != 3 or not all(parts):
        raise LoopError(f"break {text!r} is not CELL.INSTANCE.TERMINAL")
    return tuple(part.lower() for part in parts)


def break_cell(definition, cell, instance, terminal):
    """The cell's body with the named terminal moved onto the break."""
    body = []
    found = None
    for line in definition["body"]:
        if line.split()[0].lower() == instance:
            words, nodes, model_at = split_instance(line)
            model = words[model_at].lower()
            names = TERMINALS.get(model, "").split()
            if terminal in names:
                position = names.index(terminal)
            elif terminal.isdigit():
                position = int(terminal) - 1
            else:
                raise LoopError(f"{cell}.{instance}: {model} has no terminal {terminal!r}")
            if not 0 <= position < len(nodes):
                raise LoopError(f"{cell}.{instance}: no terminal {terminal} among {len(nodes)} nodes")
            found = words[nodes[position]]
            words[nodes[position]] = SIDE
            line = " ".join(words)
        body.append(line)
    if found is None:
        raise LoopError(f"{cell} has no instance {instance}")
    if SIDE in {word.lower() for line in definition["body"] for word in line.split()[1:]}:
        raise LoopError(f"{cell} already has a node {SIDE}")
    body += [
        f"* break of {instance} {terminal}: {SIDE} is the loop input, {found} the loop return",
        f"{VOLTAGE} {SIDE} {found} dc 0 ac 0",
        f"{CURRENT} 0 {SIDE} dc 0 ac 0",
    ]
    return body, found


def instances_of(definition, subcircuits):
    """(instance, model) of each X line whose model is a subcircuit here."""
    found = []
    for line in definition["body"]:
        if line.split()[0].lower().startswith("x"):
            words, _, model_at = split_instance(line)
            model = words[model_at].lower()
            if model in subcircuits:
                found.append((line.split()[0].lower(), model))
    return found


def paths_to(subcircuits, top, cell, prefix):
    """Hierarchical instance paths of every copy of cell below top."""
    paths = []
    for instance, model in instances_of(subcircuits[top], subcircuits):
        here = f"{prefix}.{instance}"
        if model == cell:
            paths.append(here)
        else:
            paths.extend(paths_to(subcircuits, model, cell, here))
    return paths


def rename_models(body, renamed):
    lines = []
    for line in body:
        if line.split()[0].lower().startswith("x"):
            words, _, model_at = split_instance(line)
            if words[model_at].lower() in renamed:
                words[model_at] = words[model_at].lower() + SUFFIX
                line = " ".join(words)
        lines.append(line)
    return lines


def loop_copy(subcircuits, top, breaks, instance, frequencies):
    if top not in subcircuits:
        raise LoopError(f"no subcircuit {top}")
    bodies = {}
    returns = {}
    for cell, name, terminal in breaks:
        if cell not in subcircuits:
            raise LoopError(f"no subcircuit {cell}")
        if cell in bodies:
            raise LoopError(f"{cell} is broken twice")
        bodies[cell], returns[cell] = break_cell(subcircuits[cell], cell, name, terminal)

    # every subcircuit on the way from the top to a broken cell is copied under a new name
    renamed = set(bodies)
    changed = True
    while changed:
        changed = False
        for name, definition in subcircuits.items():
            if name not in renamed and any(model in renamed for _, model in instances_of(definition, subcircuits)):
                renamed.add(name)
                changed = True
    if top not in renamed:
        raise LoopError(f"no broken cell is used below {top}")

    lines = []
    for name in sorted(renamed):
        header = list(subcircuits[name]["header"])
        header[1] = name + SUFFIX
        lines.append(" ".join(header))
        lines += rename_models(bodies.get(name, subcircuits[name]["body"]), renamed)
        lines += [f".ends {name}{SUFFIX}", ""]

    probes = []
    for cell, name, terminal in breaks:
        found = paths_to(subcircuits, top, cell, instance)
        if len(found) != 1:
            raise LoopError(f"{cell} is used {len(found)} times below {top}, expected once")
        probes.append((cell, found[0], f"{name}.{terminal}", returns[cell]))
    lines += control_block([probe[:2] for probe in probes], frequencies)
    return lines, probes


def control_block(probes, frequencies):
    """Two ac runs a break, voltage injection and then current injection, each written to its own file."""
    lines = [".control"]
    for cell, path in probes:
        source = f"v.{path}.{VOLTAGE}"
        current = f"i.{path}.{CURRENT}"
        lines += [
            f"alter @{source}[acmag] = 1",
            f"ac {frequencies}",
            f"wrdata loop_{cell}_voltage.txt v({path}.{SIDE})",
            f"alter @{source}[acmag] = 0",
            f"alter @{current}[acmag] = 1",
            f"ac {frequencies}",
            f"wrdata loop_{cell}_current.txt {source}#branch",
            f"alter @{current}[acmag] = 0",
        ]
    lines.append(".endc")
    return lines


# phase margin

def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(freq, gain):
    """Least phase margin over the unity crossings, its frequency, and the peak loop gain.

    Phase is unwrapped from the lowest frequency, where a negative-feedback loop reads near 0 degrees
    and a positive-feedback one near -180, so the margin is 180 less the phase lag at the crossing.
    A loop that never reaches unity gets 180.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90:
        phase -= 360
    least, at = 180.0, None
    for index in np.nonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1))[0]:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = (0 - low) / (high - low)
        crossing = 10 ** (np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index])))
        lag = phase[index] + share * (phase[index + 1] - phase[index])
        value = 180.0 - abs(lag)
        if at is None or value < least:
            least, at = value, crossing
    return least, at, float(np.max(magnitude))


def read_response(path):
    """Frequency and one complex response from wrdata of a single ac vector."""
    table = read_columns(path, 3, least=10)
    freq = table[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequency does not rise from above zero")
    return freq, table[:, 1] + 1j * table[:, 2]


def read_loop(folder, cell):
    """Loop gain of one break from its voltage run (loop input node) and current run (break current)."""
    freq, side = read_response(os.path.join(folder, f"loop_{cell}_voltage.txt"))
    other, returned = read_response(os.path.join(folder, f"loop_{cell}_current.txt"))
    if len(other) != len(freq) or not np.allclose(other, freq):
        raise LoopError(f"{cell}: the two runs have different frequencies")
    # 1 V in series: the return side sits 1 V below the loop input. 1 A in: returned flows back.
    tv = (1 - side) / side
    ti = returned / (1 - returned)
    return freq, loop_gain(tv, ti)


def report(folder, cells):
    worst = None
    for cell in cells:
        freq, gain = read_loop(folder, cell)
        # Every bias loop here has a gain well above 1, so a loop gain below 1 means a break off the loop.
        if abs(gain[0]) < 1:
            raise LoopError(f"{cell}: loop gain {abs(gain[0]):.3g} at {freq[0]:.3g} Hz, the break is not in a loop")
        if abs(gain[0]) > 1 and gain[0].real < 0:
            print(f"note: {cell} is positive feedback at {freq[0]:.3g} Hz, loop gain {abs(gain[0]):.3g}")
        value, at, peak = margin(freq, gain)
        where = f"crossover {at / 1e6:.1f} MHz" if at else f"no unity crossing, peak loop gain {peak:.3g}"
        print(f"note: {cell} phase margin {value:.1f} deg, {where}, low-frequency loop gain {abs(gain[0]):.3g}")
        if worst is None or value < worst[0]:
            worst = (value, cell)
    print(f"note: least margin in {worst[1]}")
    print(f"phase_margin_deg = {worst[0]:.2f}")


def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    copy = commands.add_parser("copy", help="write the cells with loop breaks and the ac runs")
    copy.add_argument("output")
    copy.add_argument("--cells", default="cells/*.sp")
    copy.add_argument("--top", default="elmpa47")
    copy.add_argument("--instance", default="xdut")
    copy.add_argument("--frequencies", default="dec 20 100 100G")
    copy.add_argument("breaks", nargs="+", help="CELL.INSTANCE.TERMINAL, the terminal side being the loop input")
    measure = commands.add_parser("margin", help="print the least phase margin over the named cells' breaks")
    measure.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)

    if options.command == "copy":
        paths = sorted(glob.glob(options.cells))
        if not paths:
            raise LoopError(f"no files match {options.cells}")
        outside = []
        subcircuits = subcircuit_bodies(paths, outside)
        parameters = [line for line in outside if line.split()[0].lower() == ".param"]
        breaks = [parse_break(text) for text in options.breaks]
        lines, probes = loop_copy(subcircuits, options.top.lower(), breaks, options.instance.lower(),
                                  options.frequencies)
        os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
        with open(options.output, "w") as stream:
            breaks = ", ".join(f"{cell} {where} (return {node})" for cell, _, where, node in probes)
            stream.write(f"* generated by scripts/loops.py from {options.cells}, breaks at {breaks}\n")
            stream.write("\n".join(parameters + lines) + "\n")
    else:
        report(os.environ.get("SIGNOFF_DIR", "."), [cell.lower() for cell in options.cells])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LoopError, MeasureError, NetlistError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)
