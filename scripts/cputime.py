#!/usr/bin/env python3
"""Run time of the bench runs of `signoff run`, a bench at a time, and the CPU time of whole commands."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

# Printed by `rusage totalcputime` at the end of every deck (benches/cputime.sp). ngspice is built
# with OpenMP here, so it reports the time since it started rather than its CPU time. signoff runs
# one ngspice a core, so with one thread a run the two agree.
TIME_LINE = re.compile(r"^Total (?:elapsed|CPU) time \(seconds\) = *(\S*)", re.M)


class TimeError(Exception):
    pass


def run_seconds(log):
    """Seconds of one run from its log, and whether they come from the deck's own line."""
    text = log.read_text(errors="replace")
    found = TIME_LINE.findall(text)
    if found:
        try:
            seconds = float(found[-1])
        except ValueError:
            raise TimeError(f"{log}: time line holds no number: {found[-1]!r}") from None
        if not seconds >= 0:
            raise TimeError(f"{log}: time {seconds} is not a duration")
        return seconds, True
    # A run that was stopped never prints its line. signoff writes run.log.cmd just before it waits
    # for a free core, so the log's file times give an upper bound.
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise TimeError(f"{log}: no time line and no {command.name}")
    return max(0.0, log.stat().st_mtime - command.stat().st_mtime), False


def collect(folder):
    """{bench: [seconds of each run]} and the runs timed from file times, for one configuration."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError(f"{folder}: missing")
    benches, estimated = {}, []
    # a command bench (model, logic, flow) leaves command.log, with no time line of ngspice's
    logs = sorted(folder.rglob("run.log")) + sorted(folder.rglob("command.log"))
    for log in logs:
        if log.parent.parent.parent.name != "spec":
            continue
        seconds, own = run_seconds(log)
        benches.setdefault(log.parent.parent.name, []).append(seconds)
        if not own:
            estimated.append((log.parent.parent.name, str(log.relative_to(folder))))
    if not benches:
        raise TimeError(f"{folder}: holds no bench run")
    return benches, estimated


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
        return float(record["cpu_s"])
    except FileNotFoundError:
        raise TimeError(f"{path}: missing") from None
    except (ValueError, KeyError, TypeError):
        raise TimeError(f"{path}: not a CPU time record") from None


def report(folders, records):
    total = 0.0
    lines = [f"{'configuration':<16} {'bench':<14} {'runs':>5} {'longest':>8} {'sum':>8}  (minutes of run time)"]
    notes = []
    for folder in folders:
        benches, estimated = collect(folder)
        name = Path(folder).name
        for bench, runs in sorted(benches.items()):
            lines.append(f"{name:<16} {bench:<14} {len(runs):>5} {max(runs) / 60:>8.2f} {sum(runs) / 60:>8.2f}")
            total += sum(runs)
        for bench in sorted(benches):
            missing = [path for owner, path in estimated if owner == bench]
            if missing:
                notes.append(f"note: {len(missing)} run(s) of {name} {bench} printed no time (a stopped deck or a"
                             f" command bench), counted from their file times, which include any wait for a"
                             f" core ({missing[0]} first)")
    lines.append(f"{'all benches':<37} {total / 60:>17.2f}")
    whole = 0.0
    for path in records:
        seconds = read_record(path)
        whole += seconds
        lines.append(f"note: {path}: {seconds / 60:.2f} CPU minutes for the whole command")
    if records:
        # Run time equals CPU time only while every run has a core of its own, so the budget is
        # judged on the CPU time that the whole commands were charged.
        lines.append(f"whole commands, CPU minutes: {whole / 60:.2f}")
    return "\n".join(lines + notes), total


def run(record, command):
    """Run command and write its CPU time, children included, to record. Returns its exit code."""
    if not command:
        raise TimeError("no command to run")
    start = time.monotonic()
    code = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    os.makedirs(os.path.dirname(record) or ".", exist_ok=True)
    with open(record, "w") as stream:
        json.dump({"command": command, "cpu_s": usage.ru_utime + usage.ru_stime,
                   "wall_s": time.monotonic() - start, "exit": code}, stream)
    return code


def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="action", required=True)
    show = commands.add_parser("report", help="minutes of ngspice run time of each bench of signoff's run folders")
    show.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    show.add_argument("--record", action="append", default=[], help="a record written by run")
    timed = commands.add_parser("run", help="run a command and record its CPU time")
    timed.add_argument("record")
    timed.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    if options.action == "run":
        command = options.command[1:] if options.command[:1] == ["--"] else options.command
        return run(options.record, command)
    text, _ = report(options.folders, options.record)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        sys.exit(1)
