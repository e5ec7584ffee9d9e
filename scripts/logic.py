#!/usr/bin/env python3
# usage: python3 scripts/logic.py run OUTDIR, from the project's root

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

PARAMS = Path("tests/cases/model_tt.params")
MODEL = Path("model/elmpa47.va")
OSDI = Path("build/elmpa47.osdi")
RTL = Path("rtl/elmpa47_ctrl.sv")
REPLICA = Path("model/elmpa47_replica.sv")

# top module, sources, whether it takes the replica's values
BENCHES = {
    "ctrl_tb": ([RTL, REPLICA, Path("benches/ctrl_tb.sv")], True),
    "ctrl_reset_tb": ([RTL, Path("benches/ctrl_reset_tb.sv")], False),
    "replica_tb": ([REPLICA, Path("benches/replica_tb.sv")], True),
}

REPLICA_NAMES = ("i_rep0", "i_rep1", "i_rep2", "i_half")
CODES = 32
SEARCHES = 311  # x = 0.0 to 31.0 in 0.1 steps
TOLERANCE_LSB = 0.01
VDD = 1.2
VCC = 2.5
# coarse sweep of IREF, then a fine one about its crossing
SWEEP = (0.0, 12e-3, 2e-6)
FINE_HALF = 4e-6
FINE_STEP = 20e-9


class LogicError(Exception):
    pass


def va_parameters(text):
    """Names of the Verilog-A module's parameters."""
    names = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=", text, re.M)
    if not names:
        raise LogicError("no parameter in the Verilog-A model")
    return names


def parse_params(text, known):
    """The replica's values from a `name value` parameter file, read as the model bench reads it."""
    try:
        values = model.parse_params(text, known, REPLICA_NAMES)
    except MeasureError as error:
        raise LogicError(str(error)) from None
    if values["i_rep1"] <= 0 or values["i_half"] <= 0:
        raise LogicError("i_rep1 and i_half must be positive")
    return values


def one_line(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise LogicError(f"{what}: {len(found)} result lines, expected one")
    return found[0]


def parse_bench(text):
    """(searches, checks, failures) of ctrl_tb."""
    searches, checks, failures = one_line(
        text, r"^ctrl_tb: searches (\d+) checks (\d+) failures (\d+)\s*$", "ctrl_tb")
    searches, checks, failures = int(searches), int(checks), int(failures)
    if searches != SEARCHES:
        raise LogicError(f"ctrl_tb ran {searches} searches, not {SEARCHES}")
    if failures > checks:
        raise LogicError(f"ctrl_tb: {failures} failures in {checks} checks")
    return searches, checks, failures


def parse_reset(text):
    """(samples, unknown output bits) of ctrl_reset_tb."""
    samples, unknowns = one_line(text, r"^ctrl_reset_tb: samples (\d+) unknowns (\d+)\s*$", "ctrl_reset_tb")
    samples, unknowns = int(samples), int(unknowns)
    if samples == 0:
        raise LogicError("ctrl_reset_tb took no sample")
    return samples, unknowns


def code_table(text, pattern, end, what):
    """{code: amperes or None} for every code from `pattern` lines; end must follow them."""
    if not re.search(end, text, re.M):
        raise LogicError(f"{what}: no end line")
    table = {}
    for code, value in re.findall(pattern, text, re.M):
        code = int(code)
        if code in table:
            raise LogicError(f"{what}: code {code} twice")
        if value == "none":
            table[code] = None
            continue
        try:
            table[code] = float(value)
        except ValueError:
            raise LogicError(f"{what}: code {code} reads {value!r}") from None
        if not math.isfinite(table[code]):
            raise LogicError(f"{what}: code {code} reads {value!r}")
        if table[code] < 0:
            table[code] = None  # the deck's mark of no crossing
    if sorted(table) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(table))
        raise LogicError(f"{what}: codes {missing or sorted(table)} missing or out of range")
    return table


def parse_thresholds(text):
    """SV replica's threshold at each code (replica_tb)."""
    return code_table(text, r"^threshold (\d+) (\S+)\s*$", r"^replica_tb: end\s*$", "replica_tb")


def parse_crossings(text):
    """IREF at which the Verilog-A model's CMP_OUT crosses VDD/2, at each code (ngspice print lines)."""
    return code_table(text, r"^crossing_(\d+)\s*=\s*(\S+)\s*$", r"^va_check: end\s*$", "ngspice")


def lsb(params):
    """Mean replica step over the code range."""
    return params["i_rep1"] + (CODES - 1) * params["i_rep2"]


def compare(sv, va, step, tolerance=TOLERANCE_LSB):
    """Codes whose thresholds differ by more than tolerance LSB, and the worst (code, error in LSB)."""
    misses, worst = [], None
    for code in range(CODES):
        if sv[code] is None or va[code] is None:
            error = math.inf
        else:
            error = abs(sv[code] - va[code]) / step
        if error > tolerance:
            misses.append(code)
        if worst is None or error > worst[1]:
            worst = (code, error)
    return misses, worst


def va_deck(params):
    """ngspice deck: the model's CMP_OUT crossing against IREF at each code, one dc sweep pair a code."""
    model = " ".join(f"{name}={value!r}" for name, value in params.items())
    start, stop, step = SWEEP
    lines = [
        "elmpa47 replica threshold against code",
        f"vdd vdd 0 {VDD}",
        f"vcc vcc 0 {VCC}",
        f"vcco vcco 0 {VCC}",
        f"ven en 0 {VDD}",
        f"vtrim trim 0 {VDD}",
        *(f"vc{bit} c{bit} 0 0" for bit in range(4, -1, -1)),
        "* tester current into IREF",
        "iiref 0 iref 0",
        "n1 rfin rfout vcc vcco vdd 0 en trim c4 c3 c2 c1 c0 iref cmp_out elmpa47_tt",
        f".model elmpa47_tt elmpa47 {model}",
        ".control",
        f"pre_osdi {OSDI.as_posix()}",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for code in range(CODES):
        lines += [f"alter vc{bit} dc={VDD if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]
        # a failed meas leaves the -1 set in the same plot
        lines += [
            f"dc iiref {start} {stop} {step}",
            "let coarse = -1",
            "let fine = -1",
            f"meas dc coarse when v(cmp_out)={VDD / 2} rise=1",
            "if coarse > 0",
            f"let lo = coarse - {FINE_HALF}",
            f"let hi = coarse + {FINE_HALF}",
            f"dc iiref $&lo $&hi {FINE_STEP}",
            "let fine = -1",
            f"meas dc fine when v(cmp_out)={VDD / 2} rise=1",
            "end",
            f"let crossing_{code:02d} = fine",
            f"print crossing_{code:02d}",
        ]
    lines += ["echo va_check: end", ".endc", ".end", ""]
    return "\n".join(lines)


class Runner:
    def __init__(self, outdir):
        self.outdir = outdir
        self.log = open(outdir / "logic.log", "w")

    def note(self, text):
        self.log.write(text.rstrip("\n") + "\n")
        self.log.flush()

    def tool(self, name, command):
        """Run a tool from the project's root; its output to OUTDIR/name.log. Returns the output."""
        if shutil.which(command[0]) is None:
            raise LogicError(f"{command[0]}: not found")
        self.note("$ " + " ".join(str(word) for word in command))
        # the benches stop themselves by a clock-count watchdog; signoff bounds the whole command
        done = subprocess.run([str(word) for word in command], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
        (self.outdir / f"{name}.log").write_text(done.stdout)
        if done.returncode != 0:
            raise LogicError(f"{name}: exit {done.returncode}, see {self.outdir / (name + '.log')}")
        return done.stdout

    def bench(self, top, params):
        sources, takes_values = BENCHES[top]
        for source in sources:
            if not source.is_file():
                raise LogicError(f"{source}: missing")
        overrides = [f"-P{top}.{name}={params[name]!r}" for name in REPLICA_NAMES] if takes_values else []
        image = self.outdir / f"{top}.vvp"
        self.tool(f"{top}.iverilog", ["iverilog", "-g2012", *overrides, "-o", image, *sources])
        return self.tool(top, ["vvp", "-n", image])


def run(outdir):
    outdir.mkdir(parents=True, exist_ok=True)
    runner = Runner(outdir)
    for path in (PARAMS, MODEL, OSDI):
        if not path.is_file():
            raise LogicError(f"{path}: missing" + (" (make build)" if path == OSDI else ""))
    params = parse_params(PARAMS.read_text(), va_parameters(MODEL.read_text()))
    runner.note(f"model values from {PARAMS}: " + " ".join(f"{n}={params[n]!r}" for n in REPLICA_NAMES))

    output = runner.bench("ctrl_tb", params)
    searches, checks, bench_failures = parse_bench(output)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            runner.note("ctrl_tb " + line)
    runner.note(f"ctrl_tb: {searches} searches, {checks} checks, {bench_failures} failed")

    output = runner.bench("ctrl_reset_tb", params)
    samples, unknowns = parse_reset(output)
    for line in output.splitlines():
        if line.startswith("UNKNOWN"):
            runner.note("ctrl_reset_tb " + line)
    runner.note(f"ctrl_reset_tb: {samples} samples, {unknowns} unknown output bits")

    sv = parse_thresholds(runner.bench("replica_tb", params))
    deck = outdir / "va_check.sp"
    deck.write_text(va_deck(params))
    va = parse_crossings(runner.tool("va_check", ["ngspice", "-b", deck]))
    step = lsb(params)
    misses, (worst_code, worst_error) = compare(sv, va, step)
    runner.note(f"Verilog-A check, LSB {step:.6e} A, tolerance {TOLERANCE_LSB} LSB")
    runner.note(f"{'code':>4} {'SV threshold A':>18} {'Verilog-A A':>18} {'VA - SV, LSB':>13}")
    for code in range(CODES):
        columns = [f"{value:18.9e}" if value is not None else f"{'none':>18}" for value in (sv[code], va[code])]
        error = "none" if sv[code] is None or va[code] is None else f"{(va[code] - sv[code]) / step:+.2e}"
        runner.note(f"{code:4d} {columns[0]} {columns[1]} {error:>13}" + ("  MISS" if code in misses else ""))
    runner.note(f"worst: code {worst_code}, {worst_error:.3e} LSB; {len(misses)} codes disagree")
    return bench_failures + len(misses), unknowns


def main():
    parser = argparse.ArgumentParser(description="controller benches and the replica's Verilog-A check")
    sub = parser.add_subparsers(dest="action", required=True)
    run_parser = sub.add_parser("run")
    run_parser.add_argument("outdir", type=Path)
    arguments = parser.parse_args()
    try:
        failures, unknowns = run(arguments.outdir)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
