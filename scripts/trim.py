#!/usr/bin/env python3
"""Trim bench: the controller's search from power-down, then the settled current at its code.

d_cosim runs one analysis a process, so the operating points come from a second deck whose
circuit is the first one's, line for line, and draws the same mismatch from the same seed.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402
from model import command_environment, ngspice, stdcells  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

TARGET = 25e-3
# reltol and start of the wake-up phase (to 200 ns), tried in turn while a search stops with
# timestep too small
WAKE_TRIES = ((1e-3, 25e-9), (5e-4, 25e-9), (3e-4, 25e-9), (2e-3, 25e-9), (1e-3, 20e-9), (1e-3, 30e-9))
# operating-point settings tried in turn after a stop in the power-down operating point
OP_TRIES = ("", "noopiter", "gmin 1e-11")
# the search's step limit, and the one tried after a stop past the wake-up phase
STEP = 2e-9
FINE_STEP = 1e-9
WAKE_END = 200e-9
STOP = re.compile(r"Timestep too small; (?:time = (\S+),|(initial timepoint))")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
# relayed from the search's log as signoff's figures
RELAYED = ("code_final", "t_done_ns", "lv_vg_max_v", "lv_vds_on_max_v", "lv_vds_off_max_v")


def figures(log):
    """Lines 'name = number' of an ngspice log; a repeated name or a bad number fails."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()[:80]}") from None
        if name in values:
            raise MeasureError(f"{name} printed twice")
        values[name] = value
    return values


def deck(root, folder, header, netlist, title, read, code, control, before=(), after=(), wake=WAKE_TRIES[0],
         op=0, fine=False):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells()}",
        f".include {root}/cells/elmpa47.sp",
        f".include {root}/benches/harness.sp",
        f".param read={read} code_read={code} wake_reltol={wake[0]:g} wake_start={wake[1]:g} "
        f"op_mode={op} tran_max={FINE_STEP if fine else STEP:g}",
        f".include {folder}/trim_sequence.sp",
        f".include {root}/benches/trim.sp",
        *before,
        f".include {root}/benches/{control}",
        *after,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_phase(log):
    """Where a search stopped with timestep too small: 'start' (the power-down operating point),
    'wake' (before 200 ns) or 'search'; None when it did not."""
    if not os.path.isfile(log):
        return None
    match = STOP.search(open(log, errors="replace").read())
    if not match:
        return None
    if match.group(2):
        return "start"
    try:
        time = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{log}: stop time {match.group(1)!r} is not a number") from None
    return "wake" if time < WAKE_END else "search"


def next_try(index, op, fine, phase):
    """Wake-up setting, operating-point setting and fine step of the search after a stop in phase,
    or None when none is left. A stop in the power-down operating point tries the next of OP_TRIES
    (noopiter goes straight to gmin stepping; gmin 1e-11 puts 10 pS across each junction), and one
    in the search a 1 ns step limit; either then stays. Any other stop moves to the next wake-up
    setting."""
    if phase == "start" and op + 1 < len(OP_TRIES):
        return index, op + 1, fine
    if phase == "search" and not fine:
        return index, op, True
    if index + 1 < len(WAKE_TRIES):
        return index + 1, op, fine
    return None


PHASES = {"start": "in the power-down operating point", "wake": "in the wake-up", "search": "in the search"}


def settings(wake, op, fine):
    words = f"with the wake-up from {wake[1] * 1e9:g} ns at reltol {wake[0]:g}"
    return (words + (f" and {OP_TRIES[op]}" if op else "")
            + (f" and a {FINE_STEP * 1e9:g} ns step limit" if fine else ""))


def read_table(path):
    """The two reads, code 10000 then the searched code: (current, pins, EN, TRIM) each."""
    table = rfmeas.read_columns(path, 8, least=2)
    if len(table) != 2:
        raise MeasureError(f"{path}: {len(table)} reads, expected 2")
    return table[:, 1::2]


def run(args):
    root = os.getcwd()
    folder, header, netlist = command_environment()
    # the header carries plot under --at plot=1 (make plots)
    plot = [] if "SIGNOFF_PLOT" in os.environ else [".param plot=0"]
    for needed in ("build/elmpa47_ctrl.vvp", "build/lvmos_save.sp", "build/lvmos_stress.sp"):
        if not os.path.isfile(os.path.join(root, needed)):
            raise MeasureError(f"{needed} is missing: run make build")

    sequence = open(os.path.join(root, "benches", "trim_sequence.sp")).read()
    open(os.path.join(folder, "trim_sequence.sp"), "w").write(sequence.replace("$ROOT", root))

    index, op, fine, tries = 0, 0, False, 0
    while True:
        wake = WAKE_TRIES[index]
        tries += 1
        path = os.path.join(folder, f"search{tries}.sp")
        log = os.path.join(folder, f"search{tries}.log")
        open(path, "w").write(deck(
            root, folder, header, netlist, "trim search from power-down", 0, 0, "trim_search.sp",
            before=plot + [f".include {root}/build/lvmos_save.sp"],
            after=[f".include {root}/build/lvmos_stress.sp", f".include {root}/benches/cputime.sp"], wake=wake,
            op=op, fine=fine))
        try:
            search = figures(ngspice(path, log))
            break
        except MeasureError:
            phase = stop_phase(log)
            following = next_try(index, op, fine, phase) if phase else None
            if following is None:
                raise
            print(f"note: the search stopped with timestep too small {PHASES[phase]}, "
                  f"{settings(wake, op, fine)}, see {log}")
            index, op, fine = following
    print(f"note: search ended, {settings(wake, op, fine)}")
    missing = [name for name in RELAYED if name not in search]
    if missing:
        raise MeasureError(f"{log} has no {', '.join(missing)}")
    for name in RELAYED:
        print(f"{name} = {search[name]:.6g}")
    code = round(search["code_final"])

    path = os.path.join(folder, "read.sp")
    open(path, "w").write(deck(root, folder, header, netlist, "trim reads", 1, code, "trim_read.sp"))
    ngspice(path, os.path.join(folder, "read.log"))
    untrimmed, trimmed = rfmeas.trim_reads(*read_table(os.path.join(folder, "read.txt")), search["code_final"])
    print(f"note: output-stage current {untrimmed * 1e3:.3f} mA at code 10000 and {trimmed * 1e3:.3f} mA at code "
          f"{code}, operating points")
    print(f"iq_error_pct = {rfmeas.iq_error_pct(trimmed, TARGET):.3f}")
    print(f"iq_error_untrimmed_pct = {rfmeas.iq_error_pct(untrimmed, TARGET):.3f}")


def main(argv):
    if argv[:1] != ["run"]:
        raise MeasureError("usage: trim.py run")
    run(argv[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
