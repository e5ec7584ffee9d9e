#!/usr/bin/env python3
# usage: python3 scripts/devices.py run [CONFIG], from the project's root
#        python3 scripts/devices.py count KIT_MODELS CELL_FILE ...

import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rfmeas import MeasureError  # noqa: E402

LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_LIBS = ("sg13g2_moslv_mod.lib", "sg13g2_moshv_mod.lib")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def subckt_names(path):
    with open(path, errors="replace") as stream:
        return {match.group(1) for match in map(SUBCKT.match, stream) if match}


def kit_devices(models):
    """Names of the kit's MOS subcircuits, and of all its other subcircuits."""
    models = Path(models)
    mos = set()
    for name in MOS_LIBS:
        if not (models / name).is_file():
            raise MeasureError(f"{models / name}: missing")
        mos |= subckt_names(models / name)
    if not set(LV_MOS) <= mos:
        raise MeasureError(f"{models}: no {' or '.join(LV_MOS)} among the kit's MOS")
    other = set()
    for path in models.glob("*.lib"):
        other |= subckt_names(path)
    return mos, other - mos


def logical_lines(path):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    with open(path) as stream:
        for raw in stream:
            text = raw.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
    return lines


def instances(path):
    """(cell, instance, model) of every X and M line inside a .subckt."""
    found, cell, cells = [], None, 0
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell, cells = words[1], cells + 1
        elif head == ".ends":
            cell = None
        elif cell and head[0] in "xm":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise MeasureError(f"{path}: {words[0]} has no model")
            found.append((cell, words[0], names[-1]))
    if cells == 0:
        raise MeasureError(f"{path}: no .subckt")
    return found


def count(models, paths):
    mos, other = kit_devices(models)
    cells = set()
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        cells |= subckt_names(path)
    total, outside = 0, []
    for path in paths:
        for cell, name, model in instances(path):
            if model in mos or name[0].lower() == "m":
                total += 1
                if model not in LV_MOS:
                    outside.append((cell, name, model))
            elif model not in other and model not in cells:
                raise MeasureError(f"{path}: {cell}.{name} uses {model}, which neither the kit nor the cells define")
    for cell, name, model in outside:
        print(f"note: {cell}.{name} is {model}")
    print(f"note: {total} MOS instances in {len(paths)} cells")
    return len(outside)


def main(argv):
    if argv[:1] == ["count"] and len(argv) >= 3:
        print(f"non_lv_mos = {count(argv[1], argv[2:])}")
    elif argv[:1] == ["run"]:
        config = argv[1] if len(argv) > 1 else "signoff/elmpa47.toml"
        with open(config, "rb") as stream:
            library = tomllib.load(stream)["library"]
        paths = [library["schematic"].format(cell=cell) for cell in library["cells"]]
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
        print(f"non_lv_mos = {count(models, paths)}")
    else:
        raise MeasureError("usage: devices.py run [CONFIG] | count KIT_MODELS CELL_FILE ...")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"devices: {error}", file=sys.stderr)
        sys.exit(1)
