"""Draws pa_out_core with gdstk from the kit's PCells (layout/pcells.py)."""
import argparse
import os
import subprocess
import sys

import gdstk
import numpy as np

# layer, datatype
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

UNIT_WIDTH = 24.0
UNIT_HEIGHT = 64.0
# rails stop short of the unit edge, so a row can be split between nets
RAIL_GAP = 1.5


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def place(cell, device, x, y, rotation=0.0):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation))


def unit_cell(library, devices, kind):
    """One CE/CB unit with its ballasts. Output units carry the input and bypass capacitors, replica
    and reference units leave them out, so every unit's devices and lower metal are the same."""
    unit = gdstk.Cell("unit_" + kind)
    library.add(unit)
    output = kind == "output"

    # input coupling and emitter bypass
    if output:
        place(unit, devices["c_input"], 3.0, 1.0)
        place(unit, devices["c_bypass"], 2.0, 18.0)

    # CE and CB
    place(unit, devices["npn"], 12.0, 46.0)
    place(unit, devices["npn"], 12.0, 54.5)

    # ballasts
    place(unit, devices["r_emitter"], 3.5, 45.0)
    place(unit, devices["r_base"], 17.5, 45.2)
    place(unit, devices["tap"], 0.6, 44.2)

    if kind == "reference":
        # diode-connected CE onto the iref rail, and a CB with every terminal on ground, which keeps
        # the unit's surroundings the same as the others' (LVS drops the shorted dummy)
        box(unit, METAL1, 11.65, 47.01, 12.35, 49.38)
        place(unit, devices["via_m1_m5"], 12.0, 49.07)
        box(unit, METAL1, 9.3, 53.24, 11.1, 53.48)
        box(unit, METAL1, 9.3, 55.51, 11.1, 55.75)
        box(unit, METAL2, 9.3, 54.2, 11.1, 54.8)
        place(unit, devices["via_m1_m2"], 9.6, 54.5)
        box(unit, METAL1, 9.3, 44.41, 9.9, 55.75)
        box(unit, METAL1, 4.15, 44.41, 9.9, 44.7)
        box(unit, METAL3, RAIL_GAP, 52.9, UNIT_WIDTH - RAIL_GAP, 53.8)
    else:
        # CE collector to CB emitter
        box(unit, METAL1, 11.65, 47.01, 12.35, 48.01)
        place(unit, devices["via_m1_m2"], 12.0, 47.7)
        box(unit, METAL2, 11.65, 47.4, 12.35, 53.8)

        # CB base to its rail (Metal3)
        box(unit, METAL1, 12.9, 53.24, 17.35, 53.48)
        place(unit, devices["via_m1_m5"], 17.0, 53.36)
        box(unit, METAL3, RAIL_GAP, 52.9, UNIT_WIDTH - RAIL_GAP, 53.8)

        # CB collector to its rail (TopMetal2)
        box(unit, METAL1, 11.65, 55.51, 12.35, 57.61)
        place(unit, devices["via_m1_t2"], 12.0, 57.3)
        box(unit, TOPMETAL2, RAIL_GAP, 57.0, UNIT_WIDTH - RAIL_GAP, 61.0)

    # CE emitter to the ballast and the bypass top plate
    box(unit, METAL2, 4.15, 45.5, 11.2, 46.5)
    place(unit, devices["via_m1_m2"], 4.5, 46.56)
    if output:
        place(unit, devices["via_m2_t1"], 8.5, 46.0)
        box(unit, TOPMETAL1, 7.68, 37.0, 9.32, 46.82)

    # ballast and tap to ground (Metal5)
    place(unit, devices["via_m1_m5"], 4.5, 44.72)
    box(unit, METAL1, 1.4, 44.57, 3.6, 44.87)
    box(unit, METAL5, 4.15, 38.0, 4.85, 45.03)
    box(unit, METAL5, 0.0, 38.0, UNIT_WIDTH, 38.6)

    # CE base to the base ballast and the input capacitor's bottom plate
    box(unit, METAL1, 12.9, 44.74, 17.98, 44.98)
    if output:
        box(unit, METAL1, 17.98, 44.74, 19.85, 44.98)
        place(unit, devices["via_m1_m5"], 19.5, 44.9)
        box(unit, METAL4, 19.15, 14.2, 19.85, 45.2)
        place(unit, devices["via_m2_m5"], 19.5, 14.6)
        box(unit, METAL5, 17.0, 14.2, 19.85, 15.0)

    # base ballast to the iref rail (Metal4)
    place(unit, devices["via_m1_m5"], 17.75, 49.07)
    box(unit, METAL4, 0.0, 48.7, UNIT_WIDTH, 49.45)

    # input capacitor top plate to the in bar (TopMetal1)
    if output:
        box(unit, TOPMETAL1, 9.0, -3.0, 11.0, 1.5)
        box(unit, TOPMETAL1, RAIL_GAP, -3.0, UNIT_WIDTH - RAIL_GAP, -1.0)
    return unit


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


ROW_PITCH = 70.0
# replica (R) and reference (F) units on the array's centroid
PATTERN = ["OOOOOOO", "ORRFRRO", "OOOOOOO"]
RAILS = (("in", TOPMETAL1, -3.0, -1.0), ("out", TOPMETAL2, 57.0, 61.0), ("cb", METAL3, 52.9, 53.8),
         ("iref", METAL4, 48.7, 49.45), ("gnd", METAL5, 38.0, 38.6))
SPINE = {"in": (-14.0, -10.0), "out": (-8.0, -4.0), "cb": (-3.0, -2.0), "iref": (-3.0, -2.0), "gnd": (-3.0, -2.0)}


# ports at the middle row, in on the left spine and out on the right one
IN_PORT = ("in", -12.0, ROW_PITCH - 2.0)
OUT_PORT = ("out", len(PATTERN[0]) * UNIT_WIDTH + 6.0, ROW_PITCH + 59.0)


def effective_length(segments, port, taps):
    """Length of the line that stores the same energy as a feed mesh whose taps draw equal currents.
    Segments are (node, node, length). With length as resistance, the power at unit port current is
    that length."""
    if not taps:
        raise ValueError("feed has no taps")
    neighbours = {}
    for a, b, length in segments:
        if length <= 0:
            raise ValueError(f"segment {a} to {b} has length {length}")
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)

    # only the part reached from the port, because an island would leave the matrix singular
    reached, frontier = {port}, [port]
    while frontier:
        for node in neighbours.get(frontier.pop(), []):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    missing = [tap for tap in taps if tap not in reached]
    if missing:
        raise ValueError(f"taps not connected to the port {port}: {missing}")

    # nodal equations with the port as reference
    nodes = [node for node in reached if node != port]
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, length in segments:
        for near, far in ((a, b), (b, a)):
            if near in index:
                conductance[index[near], index[near]] += 1.0 / length
                if far in index:
                    conductance[index[near], index[far]] -= 1.0 / length
    current = np.zeros(len(nodes))
    for tap in taps:
        if tap != port:
            current[index[tap]] -= 1.0 / len(taps)
    voltage = dict(zip(nodes, np.linalg.solve(conductance, current)))
    voltage[port] = 0.0

    return sum((voltage[a] - voltage[b]) ** 2 / length for a, b, length in segments if a in reached)


def feed_network(port, tap_x):
    """Spines and row rails of one feed as drawn by array(), with nodes at (x, y) on the centre lines."""
    net, port_x, port_y = port
    _, _, y0, y1 = next(rail for rail in RAILS if rail[0] == net)
    inner, outer = SPINE[net]
    width = len(PATTERN[0]) * UNIT_WIDTH
    spines = ((inner + outer) / 2, width - (inner + outer) / 2)
    segments, taps = [], []

    # row rails, broken wherever a unit other than an output unit sits
    for row, kinds in enumerate(PATTERN):
        y = row * ROW_PITCH + (y0 + y1) / 2
        points = [(-1, spines[0])]
        points += [(column, column * UNIT_WIDTH + tap_x) for column, kind in enumerate(kinds) if kind == "O"]
        points.append((len(kinds), spines[1]))
        taps += [(x, y) for _, x in points[1:-1]]
        for (left, x_left), (right, x_right) in zip(points, points[1:]):
            if right == left + 1:
                segments.append(((x_left, y), (x_right, y), x_right - x_left))

    # spines, split at the port if it lands between rows
    rows = {row * ROW_PITCH + (y0 + y1) / 2 for row in range(len(PATTERN))}
    for x in spines:
        heights = sorted(rows | {port_y} if x == port_x and min(rows) < port_y < max(rows) else rows)
        segments += [((x, low), (x, high), high - low) for low, high in zip(heights, heights[1:])]
    return segments, (port_x, port_y), taps


def feed_lengths():
    """Effective and mean lengths of the in and out feeds, from each port to the output units' taps."""
    lengths = []
    for port, tap_x in ((IN_PORT, 10.0), (OUT_PORT, 12.0)):
        segments, node, taps = feed_network(port, tap_x)
        mean = sum(abs(x - node[0]) + abs(y - node[1]) for x, y in taps) / len(taps)
        lengths.append((effective_length(segments, node, taps), mean))
    return lengths


def join_rail(cell, net, edge, y):
    """Bridges the gap that two neighbouring units leave in a rail at their common edge."""
    _, layer, y0, y1 = next(rail for rail in RAILS if rail[0] == net)
    box(cell, layer, edge - RAIL_GAP - 0.5, y + y0, edge + RAIL_GAP + 0.5, y + y1)


def unit_labels(top, kind, number, x, y):
    """Names each unit's inner nets as the schematic does, so that the extracted netlist keeps
    the probe names of the benches (c1, b1, e1 and rc1, rb1, re1)."""
    prefix = {"O": "", "R": "r"}[kind]
    label(top, METAL2, f"{prefix}c{number}", x + 12.0, y + 50.0)
    label(top, METAL1, f"{prefix}b{number}", x + 15.0, y + 44.86)
    label(top, METAL2, f"{prefix}e{number}", x + 6.0, y + 46.0)


def array(top, units, devices):
    width = len(PATTERN[0]) * UNIT_WIDTH
    numbers = {"O": 0, "R": 0}
    for row, kinds in enumerate(PATTERN):
        y = row * ROW_PITCH
        for column, kind in enumerate(kinds):
            place(top, units[kind], column * UNIT_WIDTH, y)
            if kind in numbers:
                numbers[kind] += 1
                unit_labels(top, kind, numbers[kind], column * UNIT_WIDTH, y)

        # rails between neighbours on the same net
        for column in range(len(kinds) - 1):
            left, right = kinds[column], kinds[column + 1]
            edge = (column + 1) * UNIT_WIDTH
            if left == right == "O":
                join_rail(top, "in", edge, y)
            if (left == "O") == (right == "O"):
                join_rail(top, "cb", edge, y)
            if left == right:
                join_rail(top, "out", edge, y)

        # row ends to the spines on both sides
        for x_edge, outward in ((0.0, -1), (width, 1)):
            for net, layer, y0, y1 in RAILS:
                inner, outer = SPINE[net]
                reach = x_edge - outward * (RAIL_GAP + 0.5) if net in ("in", "out", "cb") else x_edge
                far = x_edge - outward * inner
                box(top, layer, min(reach, far), y + y0, max(reach, far), y + y1)

    # replica collectors across the reference unit
    for row, kinds in enumerate(PATTERN):
        replicas = [column for column, kind in enumerate(kinds) if kind == "R"]
        if not replicas:
            continue
        y = row * ROW_PITCH + 63.0
        left = (replicas[len(replicas) // 2 - 1] + 0.5) * UNIT_WIDTH
        right = (replicas[len(replicas) // 2] + 0.5) * UNIT_WIDTH
        for x in (left, right):
            box(top, TOPMETAL2, x - 1.0, y - 3.0, x + 1.0, y + 1.0)
            place(top, devices["via_t1_t2"], x, y)
        box(top, TOPMETAL1, left - 0.95, y - 0.95, right + 0.95, y + 0.95)

    # spines
    height = (len(PATTERN) - 1) * ROW_PITCH
    for x_edge, outward in ((0.0, -1), (width, 1)):
        for net, layer, y0, y1 in RAILS:
            inner, outer = SPINE[net]
            a, b = x_edge - outward * inner, x_edge - outward * outer
            box(top, layer, min(a, b), y0, max(a, b), height + y1)
    return width, height + UNIT_HEIGHT


def bias_block(top, devices):
    """Cascode base networks, the bus capacitor and the enable switch: the output CB base network
    sits below the array, the rest in the space under the replica and reference units."""
    # output CB base bypass and its damping
    place(top, devices["c_cascode"], 2.0, -50.0)
    box(top, METAL5, -3.0, -30.0, 2.0, -29.0)
    box(top, METAL5, -3.0, -30.0, -2.0, 38.6)
    box(top, METAL3, -3.0, -53.0, -2.0, 53.8)
    for index in range(8):
        y = -50.0 + 3.0 * index
        place(top, devices["r_damp"], 48.0, y)
        place(top, devices["via_m1_m2"], 49.0, y + 0.78)
        place(top, devices["via_m1_m2"], 87.0, y - 0.28)
    box(top, METAL2, 48.65, -49.53, 49.35, -27.91)
    box(top, METAL2, 86.65, -53.0, 87.35, -28.97)
    place(top, devices["via_m2_t1"], 49.0, -40.0)
    box(top, TOPMETAL1, 41.0, -40.82, 49.82, -39.18)

    # output CB base resistor, from vcas
    place(top, devices["r_cascode"], 92.0, -52.0)
    place(top, devices["via_m1_m2"], 93.0, -52.28)
    box(top, METAL2, -3.0, -53.0, 94.0, -52.0)
    place(top, devices["via_m2_m3"], -2.5, -52.5)
    place(top, devices["via_m1_m2"], 93.0, -51.0)
    box(top, METAL2, 92.65, -51.3, 93.35, -44.0)
    place(top, devices["via_m2_m3"], 93.0, -44.5)
    box(top, METAL3, 23.6, -45.0, 93.35, -44.0)
    box(top, METAL3, 23.6, -45.0, 24.4, -7.5)
    place(top, devices["via_m2_m3"], 24.0, -8.0)
    box(top, METAL2, 23.6, -8.3, 24.4, 70.0)

    # replica CB base resistor and bypass
    place(top, devices["r_cascode"], 26.0, 70.0)
    place(top, devices["via_m1_m2"], 27.0, 69.72)
    box(top, METAL2, 23.6, 69.4, 27.35, 70.0)
    place(top, devices["via_m1_m2"], 27.0, 71.0)
    box(top, METAL2, 26.65, 70.7, 27.35, 78.3)
    place(top, devices["via_m2_t1"], 27.0, 78.0)
    box(top, TOPMETAL1, 26.18, 83.2, 31.0, 87.0)
    box(top, TOPMETAL1, 26.18, 77.18, 27.82, 85.0)
    place(top, devices["c_replica"], 28.0, 84.0)
    box(top, METAL5, 30.0, 104.0, 32.0, 108.3)
    place(top, devices["via_m2_t1"], 30.0, 121.0)
    box(top, METAL3, 29.65, 121.0, 30.35, 123.3)
    box(top, TOPMETAL1, 29.18, 103.0, 30.82, 121.82)

    # bus capacitor
    place(top, devices["c_bus"], 54.0, 68.0)
    box(top, METAL5, 60.0, 98.0, 62.0, 108.3)
    place(top, devices["via_m2_t1"], 70.0, 119.07)
    box(top, TOPMETAL1, 69.18, 97.0, 70.82, 119.89)

    # enable switch and its ground
    place(top, devices["n_switch"], 100.0, 72.0)
    place(top, devices["tap"], 98.0, 72.5)
    box(top, METAL1, 98.3, 72.8, 100.23, 73.2)
    box(top, METAL1, 98.3, 68.0, 98.7, 73.2)
    place(top, devices["via_m1_m5"], 98.5, 71.0)
    box(top, METAL5, 84.0, 70.7, 98.85, 71.3)
    box(top, METAL1, 100.58, 74.0, 100.74, 75.0)
    place(top, devices["via_m1_t1"], 100.9, 75.2)
    box(top, TOPMETAL1, 83.0, 74.38, 101.72, 76.02)
    box(top, GATPOLY, 100.34, 71.3, 100.47, 71.82)
    place(top, devices["via_poly"], 100.405, 71.3)
    box(top, METAL1, 100.2, 71.0, 100.6, 71.4)

    # enable inverter
    place(top, devices["n_inverter"], 106.0, 69.0)
    place(top, devices["p_inverter"], 106.0, 73.0)
    place(top, devices["well_tap"], 108.0, 73.0)
    box(top, NWELL, 105.5, 72.5, 109.5, 74.5)
    box(top, GATPOLY, 106.34, 69.68, 106.47, 72.82)
    box(top, GATPOLY, 105.45, 71.05, 106.47, 71.35)
    place(top, devices["via_poly"], 105.6, 71.2)
    box(top, METAL1, 105.3, 70.9, 105.8, 71.5)
    box(top, METAL1, 106.58, 69.0, 106.74, 74.0)
    box(top, METAL1, 106.07, 68.0, 106.23, 69.0)
    box(top, METAL1, 98.3, 68.0, 106.23, 68.4)
    box(top, METAL1, 106.07, 74.0, 106.23, 75.5)
    box(top, METAL1, 106.07, 75.2, 108.92, 75.5)
    box(top, METAL1, 108.5, 73.5, 108.92, 75.5)
    place(top, devices["via_m1_m2"], 106.66, 71.2)
    place(top, devices["via_m1_m2"], 100.4, 71.2)
    box(top, METAL2, 100.05, 70.9, 107.01, 71.5)

    label(top, METAL1, "en", 105.55, 71.2)
    label(top, METAL1, "vdd", 108.7, 75.35)
    label(top, METAL3, "vcas", 60.0, -44.5)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/pa_out_core.gds")
    args = parser.parse_args()

    pcell_file = os.path.join(os.path.dirname(args.output), "pcells.gds")
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    here = os.path.dirname(os.path.abspath(__file__))
    subprocess.run(["klayout", "-zz", "-rd", f"out={pcell_file}", "-r", os.path.join(here, "pcells.py")],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=kit))

    library = gdstk.Library("pa_out_core", unit=1e-6, precision=1e-9)
    pcells = gdstk.read_gds(pcell_file)
    devices = {cell.name: cell for cell in pcells.cells}
    for cell in pcells.cells:
        library.add(cell)

    units = {"O": unit_cell(library, devices, "output"), "R": unit_cell(library, devices, "replica"),
             "F": unit_cell(library, devices, "reference")}
    top = gdstk.Cell("pa_out_core")
    library.add(top)
    width, height = array(top, units, devices)
    bias_block(top, devices)

    label(top, TOPMETAL1, *IN_PORT)
    label(top, TOPMETAL2, *OUT_PORT)
    label(top, METAL4, "iref", -2.5, 49.07)
    label(top, METAL5, "gnd", -2.5, 38.3)
    label(top, METAL3, "cb_b", -2.5, 53.35)
    label(top, METAL3, "cbr_b", 2 * UNIT_WIDTH, ROW_PITCH + 53.35)
    label(top, TOPMETAL2, "rep", 1.5 * UNIT_WIDTH, ROW_PITCH + 59.0)
    library.write_gds(args.output)
    print(f"pa_out_core array: {width:.1f} x {height:.1f} um")
    for net, (effective, mean) in zip(("in", "out"), feed_lengths()):
        print(f"feed_{net}_um = {effective:.1f}")
        print(f"feed_{net}_mean_um = {mean:.1f}")


if __name__ == "__main__":
    sys.exit(main())
