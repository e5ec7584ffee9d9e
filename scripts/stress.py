#!/usr/bin/env python3
"""Writes ngspice .control blocks that print the worst device voltages of a transient."""

import argparse
import glob
import os
import sys

LV_DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
HBT_DEVICES = {"npn13g2", "npn13g2l"}
GROUND = {"0", "gnd!"}
# a device counts as conducting above this gate drive
ON_DRIVE = 0.3


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit_bodies(paths, outside=None):
    """Each subcircuit's header words and body lines, by lower-case name, with case kept. Lines
    outside every subcircuit go to the list outside, where one is given."""
    subcircuits = {}
    for path in paths:
        current = None
        with open(path) as stream:
            text = stream.read()
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                current = {"path": path, "header": words, "body": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["body"].append(line)
            elif outside is not None:
                outside.append(line)
    return subcircuits


def split_instance(line, where=""):
    """Words of an X line, the index of each node word and the index of the model word."""
    words = line.split()
    plain = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"{where}instance without nodes: {line}")
    return words, plain[:-1], plain[-1]


def read_subcircuits(paths):
    subcircuits = {}
    for name, definition in subcircuit_bodies(paths).items():
        ports = [word for word in definition["header"][2:] if "=" not in word]
        instances = []
        for line in definition["body"]:
            if not line.lower().startswith("x"):
                continue
            words, nodes, model_at = split_instance(line.lower(), f"{definition['path']}: ")
            instances.append((words[0], [words[index] for index in nodes], words[model_at]))
        subcircuits[name] = {"ports": [port.lower() for port in ports], "instances": instances}
    return subcircuits


def flatten(subcircuits, top, prefix, nodes, leaves):
    """(hierarchical name, model, nodes) for every instance of a leaf model under top."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    definition = subcircuits[top]
    if len(nodes) != len(definition["ports"]):
        raise NetlistError(f"{prefix}: {len(nodes)} nodes for {len(definition['ports'])} ports of {top}")
    mapping = dict(zip(definition["ports"], nodes))
    found = []
    for name, connections, model in definition["instances"]:
        path = f"{prefix}.{name}"
        inner = [mapping.get(node, node if node in GROUND else f"{prefix}.{node}") for node in connections]
        if model in leaves:
            if len(inner) != 4:
                raise NetlistError(f"{path}: {model} needs four nodes")
            found.append((path, model, inner))
        elif model in subcircuits:
            found.extend(flatten(subcircuits, model, path, inner, leaves))
    return found


def voltage(node):
    return "0" if node in GROUND else f"v({node})"


def save_line(devices, count):
    """ngspice save command for the first count nodes of every device, so a bench saves nothing else."""
    nodes = sorted({node for _, _, nodes in devices for node in nodes[:count] if node not in GROUND})
    return "save " + " ".join(f"v({node})" for node in nodes)


def worst(name, value, path):
    return [f"if {value} > {name}", f"  let {name} = {value}", f"  set {name}_at = {path}", "end"]


def lvmos_block(devices):
    if not devices:
        raise NetlistError("no lv MOS found")
    lines = [".control", "let lv_vg = 0", "let lv_vds_on = 0", "let lv_vds_off = 0"]
    for path, model, nodes in devices:
        d, g, s, b = (voltage(node) for node in nodes)
        drive = f"({g}-{s})" if LV_DEVICES[model] == "n" else f"({s}-{g})"
        lines += [
            f"* {path}",
            f"let vg = vecmax(max(max(abs({g}-{d}), abs({g}-{s})), abs({g}-{b})))",
            f"let on = {drive} gt {ON_DRIVE}",
            f"let vds_on = vecmax(abs({d}-{s})*on)",
            f"let vds_off = vecmax(abs({d}-{s})*(1-on))",
        ]
        lines += worst("lv_vg", "vg", path) + worst("lv_vds_on", "vds_on", path) + worst("lv_vds_off", "vds_off", path)
    lines += [
        'echo "lv_vg_max_v = $&lv_vg"',
        'echo "lv_vds_on_max_v = $&lv_vds_on"',
        'echo "lv_vds_off_max_v = $&lv_vds_off"',
        'echo "note: lv MOS worst gate $lv_vg_at, on $lv_vds_on_at, off $lv_vds_off_at"',
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def vce_block(devices, start, stop):
    """Peak VCE of CE devices (instance names xce...) and CB devices (xcb...) from start to stop."""
    roles = {"ce": [], "cb": []}
    for path, model, nodes in devices:
        leaf = path.rsplit(".", 1)[-1]
        role = "cb" if leaf.startswith("xcb") else "ce" if leaf.startswith("xce") else None
        if role:
            roles[role].append((path, nodes))
    if not roles["ce"] or not roles["cb"]:
        raise NetlistError("no CE (xce...) or no CB (xcb...) HBT found")
    # Samples outside the window are pushed 100 V down, so they never win. An empty window leaves
    # the figures at -1 V, which a maximum-only row refuses.
    lines = [".control", "let vce_ce = -1", "let vce_cb = -1", f"let inside = (time ge {start}) * (time le {stop})"]
    for role, members in roles.items():
        for path, nodes in members:
            c, b, e = (voltage(node) for node in nodes[:3])
            lines.append(f"let vce_now = vecmax(({c}-{e})*inside - 100*(1-inside))")
            lines += worst(f"vce_{role}", "vce_now", path)
    lines += [
        'echo "vce_ce_peak_v = $&vce_ce"',
        'echo "vce_cb_peak_v = $&vce_cb"',
        'echo "note: peak VCE at $vce_ce_at (CE) and $vce_cb_at (CB)"',
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["lvmos", "vce"])
    parser.add_argument("output")
    parser.add_argument("--window", default="0 1", help="vce: start and stop of the full-swing window, s")
    parser.add_argument("--cells", default="cells/*.sp")
    parser.add_argument("--top", default="elmpa47")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--nodes", required=True, help="top-level nodes of the instance, in port order")
    parser.add_argument("--save", help="also write a .control block that saves the nodes the figures read")
    options = parser.parse_args(argv)
    paths = sorted(glob.glob(options.cells))
    if not paths:
        raise NetlistError(f"no files match {options.cells}")
    subcircuits = read_subcircuits(paths)
    nodes = [node.lower() for node in options.nodes.split()]
    if options.kind == "lvmos":
        devices = flatten(subcircuits, options.top, options.instance, nodes, LV_DEVICES)
        block, used = lvmos_block(devices), 4
    else:
        devices = flatten(subcircuits, options.top, options.instance, nodes, HBT_DEVICES)
        start, stop = options.window.split()
        block, used = vce_block(devices, start, stop), 3
    os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
    with open(options.output, "w") as stream:
        stream.write(f"* generated by scripts/stress.py {options.kind} from {options.cells}, {len(devices)} devices\n")
        stream.write(block)
    if options.save:
        os.makedirs(os.path.dirname(options.save) or ".", exist_ok=True)
        with open(options.save, "w") as stream:
            stream.write(f"* generated by scripts/stress.py {options.kind}: include ahead of the bench's own .control\n")
            stream.write(".control\n" + save_line(devices, used) + "\n.endc\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
