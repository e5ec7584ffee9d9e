#!/usr/bin/env python3
# usage: python3 scripts/flow.py run OUTDIR, from the project's root

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

CONFIG = "flow/config.mk"
SDC = "flow/constraint.sdc"
DESIGN = "elmpa47_ctrl"
PLATFORM = "ihp-sg13g2"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
# sign-off corners: the kit's slow and fast Liberty
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
CORES = 2


class FlowError(Exception):
    pass


# report parsers

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRT_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:.*"),
    re.compile(r"bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+"),
)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
SLACK = re.compile(r"worst slack (max|min) (\S+)")
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers\.")
PARTIAL = re.compile(r"Found (\d+) partially unannotated drivers\.")
# CTS dummy loads balance the tree and drive no net
DUMMY_LOAD = re.compile(r"clkload\d+/\S+")
DESIGN_AREA = re.compile(r"Design area (\d+(?:\.\d+)?) um\^2 (\d+)% utilization\.")


def drt_violations(text):
    """Violations left by the last iteration of detailed routing."""
    if not DRT_DONE.search(text):
        raise FlowError("detailed routing log: no 'Complete detail routing' line")
    counts = DRT_COUNT.findall(text)
    if not counts:
        raise FlowError("detailed routing log: no violation count")
    return int(counts[-1])


def drc_report_violations(text):
    """Entries of the detailed router's final DRC report; an empty report is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"antenna check: {len(nets)} net and {len(pins)} pin counts, one each expected")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FlowError(f"antenna check: {nets[0]} nets but {pins[0]} pins")
    return int(nets[0])


def worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"timing log: two worst {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"timing log: worst {kind} slack {value!r} is not a number") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"timing log: no worst {kind} slack")
        # an unconstrained design reports a slack of 1e30 or INF
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e6:
            raise FlowError(f"timing log: worst {kind} slack {found[kind]} means no timed path")
    return found["max"], found["min"]


def check_annotation(text):
    """Every driver but the tree's dummy loads has parasitics from the SPEF."""
    total = UNANNOTATED.findall(text)
    partial = PARTIAL.findall(text)
    if len(total) != 1 or len(partial) != 1:
        raise FlowError("timing log: no parasitic annotation report")
    if int(partial[0]):
        raise FlowError(f"timing log: {partial[0]} partially unannotated drivers")
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if UNANNOTATED.search(line))
    names = [line.strip() for line in lines[start + 1:start + 1 + int(total[0])]]
    others = [name for name in names if not DUMMY_LOAD.fullmatch(name)]
    if len(names) != int(total[0]) or others:
        raise FlowError(f"timing log: unannotated drivers {others or names}")
    return len(names)


def design_area(text):
    """Standard-cell area in um2 and utilisation in percent, from the final report."""
    found = DESIGN_AREA.findall(text)
    if not found:
        raise FlowError("final report: no design area")
    area, utilisation = found[-1]
    return float(area), int(utilisation)


def worst(values):
    if not values:
        raise FlowError("no values to take the worst of")
    return min(values)


# runs

def need(path):
    if not os.path.isfile(path) or not os.path.getsize(path) and not path.endswith(".rpt"):
        raise FlowError(f"missing {path}")
    return path


def read(path):
    need(path)
    with open(path) as handle:
        return handle.read()


def call(command, log_path, env=None):
    # no wall-clock limit here: signoff bounds the whole bench by its minutes
    with open(log_path, "w") as log:
        returncode = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                    stdin=subprocess.DEVNULL).returncode
    if returncode:
        raise FlowError(f"{command[0]} exited with {returncode}, see {log_path}")


def environment(name):
    value = os.environ.get(name)
    if not value or not os.path.isdir(value):
        raise FlowError(f"{name} is not set to a folder")
    return value


def run_make(flow_home, work, log_path):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.abspath(CONFIG)}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    env = dict(os.environ, NUM_CORES=str(CORES), OPENROAD_THREADS=str(CORES))
    call(command, log_path, env)


def timing_script(liberty, odb, spef):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_db {odb}",
        f"read_sdc {os.path.abspath(SDC)}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        "report_parasitic_annotation -report_unannotated",
        "check_setup -verbose",
        "report_checks -path_delay max -group_path_count 5 -format full_clock_expanded",
        "report_checks -path_delay min -group_path_count 5 -format full_clock_expanded",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def run(outdir):
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    outdir = os.path.abspath(outdir)
    os.makedirs(outdir, exist_ok=True)
    work = os.path.join(outdir, "orfs")
    # ORFS does not track its configuration: every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    sub = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", sub)
    logs = os.path.join(work, "logs", sub)
    reports = os.path.join(work, "reports", sub)

    run_make(flow_home, work, os.path.join(outdir, "make.log"))
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, spef):
        need(path)

    setups, holds = [], []
    for corner, name in CORNERS.items():
        liberty = os.path.join(pdk_root, KIT_LIB, name)
        need(liberty)
        script = os.path.join(outdir, f"timing_{corner}.tcl")
        log_path = os.path.join(outdir, f"timing_{corner}.log")
        with open(script, "w") as handle:
            handle.write(timing_script(liberty, odb, spef))
        call(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script], log_path)
        text = read(log_path)
        check_annotation(text)
        setup, hold = worst_slacks(text)
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
        setups.append(setup)
        holds.append(hold)

    script = os.path.join(outdir, "antennas.tcl")
    log_path = os.path.join(outdir, "antennas.log")
    with open(script, "w") as handle:
        handle.write(f"read_db {odb}\ncheck_antennas\n")
    call(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script], log_path)
    antennas = antenna_violations(read(log_path))

    drt = drt_violations(read(os.path.join(logs, "5_2_route.log")))
    drc = drc_report_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    if drt != drc:
        raise FlowError(f"detailed routing ends with {drt} violations but its report lists {drc}")

    area, utilisation = design_area(read(os.path.join(logs, "6_report.log")))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cells {area:.0f} um2 at {utilisation}% of the core; route {drt}, antennas {antennas}; "
          f"CPU {(usage.ru_utime + usage.ru_stime) / 60:.2f} min", file=sys.stderr)

    print(f"setup_slack_ns = {worst(setups):.4f}")
    print(f"hold_slack_ns = {worst(holds):.4f}")
    print(f"route_violations = {drt + antennas}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="run the flow into OUTDIR and print the figures")
    command.add_argument("outdir")
    args = parser.parse_args()
    try:
        run(args.outdir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
