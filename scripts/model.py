#!/usr/bin/env python3
# usage: python3 scripts/model.py run             (the command bench `model`, under signoff)
#        python3 scripts/model.py sweep RUN OUT    (model alone, parameters from a run folder of it)

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

F_TONE = 46.8e9
CODES = (0, 16, 31)
# output-referred tone levels of the compression block run, dBm at the small-signal gain
LEVELS_DBM = (7.0, 10.0, 13.0)
T_LEVEL = 4e-9
T_STEP = 1.25e-12
EN_EDGE = 10e-9
T_WAKE = 170e-9
IREF_TRIM = 6.25e-3
# production-test target and half an LSB, as benches/optrim.sp
IOUT_TRIM = 25.156e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETERS = ("i_out0", "i_out1", "i_out2", "i_cc0", "i_cc1", "i_cc2", "i_rep0", "i_rep1", "i_rep2",
              "i_half", "s21_db0", "s21_db1", "s21_db2", "a_sat", "p_rapp", "tau_delay", "tau_rise", "v_iref")


# fits

def quadratic(codes, values):
    """Coefficients c0, c1, c2 of c0 + c1 x + c2 x^2 through three points."""
    if len(codes) != 3 or len(values) != 3 or len(set(codes)) != 3:
        raise MeasureError("a quadratic needs three distinct codes")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"values {values} are not finite")
    matrix = np.array([[1.0, x, x * x] for x in codes])
    return [float(c) for c in np.linalg.solve(matrix, np.array(values, dtype=float))]


def rapp(a_lin, a_sat, p):
    """Output amplitude of the Rapp AM-AM law at linear output amplitude a_lin."""
    return a_lin / (1 + (a_lin / a_sat) ** (2 * p)) ** (1 / (2 * p))


def fit_rapp(a_lin, a_out):
    """Saturation amplitude and knee of the Rapp law, least squares on log compression.

    Levels compressed by 0.05 dB or more are used; for each knee on a log grid, the saturation amplitude is the
    geometric mean of what each level gives, and the knee with the least error is kept.
    """
    a_lin = np.asarray(a_lin, dtype=float)
    ratio = np.asarray(a_out, dtype=float) / a_lin
    if len(ratio) < 2 or not np.all(np.isfinite(ratio)) or np.any(a_lin <= 0) or np.any(ratio <= 0):
        raise MeasureError("need two or more finite, positive levels")
    # levels within 0.05 dB of linear say nothing of the knee
    used = ratio < 10 ** (-0.05 / 20)
    if used.sum() < 2:
        raise MeasureError(f"fewer than two levels compressed by 0.05 dB or more: output over linear {ratio}")
    if ratio.min() > 10 ** (-0.3 / 20):
        raise MeasureError(f"the strongest level is compressed by only {-20 * math.log10(ratio.min()):.2f} dB")
    a_lin, ratio = a_lin[used], ratio[used]
    best = None
    for p in np.exp(np.linspace(math.log(0.3), math.log(20), 800)):
        sat = a_lin / (ratio ** (-2 * p) - 1) ** (1 / (2 * p))
        a_sat = float(np.exp(np.mean(np.log(sat))))
        error = float(np.sum((np.log(rapp(a_lin, a_sat, p) / a_lin) - np.log(ratio)) ** 2))
        if best is None or error < best[0]:
            best = (error, a_sat, float(p))
    return best[1], best[2]


def rapp_p1db_dbm(a_sat, p):
    """Output power at 1 dB compression of the Rapp law into 50 ohm."""
    ratio = 10 ** (-1 / 20)
    a_lin = a_sat * (ratio ** (-2 * p) - 1) ** (1 / (2 * p))
    return rfmeas.dbm(ratio * a_lin)


def source_amplitude(level_dbm):
    """Open-circuit source amplitude that gives level_dbm into 50 ohm at 0 dB gain."""
    return math.sqrt(0.4 * 10 ** (level_dbm / 10))


# ngspice

def read_values(log, prefix="MODEL"):
    """Values that a deck echoes as 'PREFIX name value'; a repeated or garbled line fails."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != prefix:
            continue
        if len(words) != 3:
            raise MeasureError(f"garbled line: {line.strip()[:80]}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()[:80]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"not finite: {line.strip()[:80]}")
        if words[1] in values:
            raise MeasureError(f"{words[1]} echoed twice")
        values[words[1]] = value
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return [values[name] for name in names]


ABORTED = "simulation(s) aborted"


def ngspice(deck_path, log_path):
    """ngspice, line-buffered (or a stderr note can land inside a printed figure), and ended as soon
    as it aborts an analysis: after an aborted transient d_cosim's Icarus thread can wait for ever,
    with the process idle."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck_path], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, cwd=os.path.dirname(deck_path), text=True,
                                   errors="replace")
        aborted = False
        for line in process.stdout:
            log.write(line)
            if ABORTED in line:
                aborted = True
                process.kill()
                log.write("note: ngspice ended here\n")
                break
        process.stdout.close()
        returncode = process.wait()
    if aborted:
        raise MeasureError(f"ngspice aborted an analysis and was ended, see {log_path}")
    text = open(log_path, errors="replace").read()
    if returncode != 0:
        raise MeasureError(f"ngspice exited {returncode}, see {log_path}")
    for pattern in (r"^\s*Error", r"Timestep too small", r"aborted", r"doAnalyses: .*fail"):
        if re.search(pattern, text, re.M | re.I):
            raise MeasureError(f"ngspice log matches '{pattern}', see {log_path}")
    return text


def set_code(code, vdd):
    return [f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]


# decks

def stdcells():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    return path


def macro_deck(root, header, netlist, vdd):
    """Transistor block runs on the macro: currents and S21 against code, the comparator's
    trim-mode pin voltages, the production-test code, wake-up and three compressed tone levels."""
    levels = " ".join(
        f"{k * T_LEVEL + (10e-12 if k else 0):.6g} {{amp({level})}} {(k + 1) * T_LEVEL:.6g} {{amp({level})}}"
        for k, level in enumerate(LEVELS_DBM))
    lines = [
        "model block runs: the macro",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells()}",
        f".include {root}/cells/elmpa47.sp",
        f".include {root}/benches/harness.sp",
        f".include {root}/benches/code_pins.sp",
        "* EN held high, or low with a rise at the edge time",
        "Venhold enhold 0 dc 1",
        f"Venstep enstep 0 pwl(0 0 {EN_EDGE:.6g} 0 {EN_EDGE + 0.1e-9:.6g} 1)",
        "Ben en_set 0 v = {vdd}*max(v(enhold), v(enstep))",
        "Xen EN en_set VDD 0 sg13g2_buf_1",
        "Vtrim_set trim_set 0 dc 0",
        "Xtrim TRIM trim_set VDD 0 sg13g2_buf_1",
        "Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1",
        "Ccmp CMP_OUT 0 5f",
        "Iref 0 IREF dc 0",
        "Cref IREF 0 1p",
        "* tone levels at the output, divided by the small-signal gain through vscale",
        ".func amp(p) {sqrt(0.4*pow(10, p/10))}",
        f"Vamp amp 0 pwl({levels})",
        "Vscale scale 0 dc 0",
        "* source set below 46.8 GHz by the trapezoidal rule's warp at the fixed step (compression.sp)",
        f".param f_tone={{atan(3.141592653589793*{F_TONE:g}*{T_STEP:g})/(3.141592653589793*{T_STEP:g})}}",
        "Bsrc tone 0 v = v(amp)*v(scale)*sin(2*pi*f_tone*time)",
        "Vac src tone dc 0 ac 1",
        "Rsrc src RFIN 50",
        "Rload RFOUT 0 50",
        "Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT"
        " elmpa47",
        ".control",
        "set num_threads=1",
        "* 10 pS across each junction, as in the held bench: the wake-up's power-down operating point",
        "* stopped a fast_hot run at 1e-12",
        "option gmin=1e-11",
    ]
    for code in CODES:
        lines += set_code(code, vdd) + [
            "op",
            "let iout = -i(vvcco)", "let icc = -i(vvcc)",
            f'echo "MODEL iout_{code} $&iout"', f'echo "MODEL icc_{code} $&icc"',
            "ac lin 1 46.8G 46.8G",
            "let g = db(2*v(RFOUT))",
            f'echo "MODEL s21_{code} $&g"',
        ]
    lines += ["* production-test code at DC, as benches/optrim.sp"] + set_code(0, vdd)
    for bit in (4, 3, 2, 1, 0):
        lines += [f"alter vcode{bit} dc = {vdd}", "op", "let icco = -i(vvcco)",
                  f"if icco > {IOUT_TRIM}", f"  alter vcode{bit} dc = 0", "end"]
    lines += [
        "op",
        "let code = (16*v(code4_set) + 8*v(code3_set) + 4*v(code2_set) + 2*v(code1_set) + v(code0_set))"
        f"/{vdd}",
        "let iout = -i(vvcco)",
        'echo "MODEL code_t $&code"', 'echo "MODEL iout_t $&iout"',
        "* trim mode at that code with the tester current on IREF: the comparator's pin voltages",
        f"alter vtrim_set dc = {vdd}", f"alter iref dc = {IREF_TRIM}",
        "op",
        "let vrep = v(xdut.rep)", "let vihalf = v(xdut.ihalf)", "let viref = v(IREF)",
        'echo "MODEL v_rep $&vrep"', 'echo "MODEL v_ihalf $&vihalf"', 'echo "MODEL v_iref $&viref"',
        "alter vtrim_set dc = 0", "alter iref dc = 0",
        "op",
        "ac lin 1 46.8G 46.8G",
        "let g = db(2*v(RFOUT))",
        'echo "MODEL s21_t $&g"',
        "let scale_now = exp(-ln(10)*g/20)",
        "set scale_value = \"$&scale_now\"",
        "* wake-up at the production-test code",
        "save vvcco#branch EN RFOUT",
        "alter venhold dc = 0",
        f"tran 0.05n {T_WAKE:.6g}",
        "let iout = -vvcco#branch",
        "wrdata wake.txt v(EN) iout",
        "alter venhold dc = 1",
        "* tone levels, trapezoidal rule at a fixed step",
        "alter vscale dc = $scale_value",
        "echo \"MODEL scale $scale_value\"",
        "option method=trap",
        "option reltol=1e-3",
        f"tran 5p {len(LEVELS_DBM) * T_LEVEL:.6g} 0 {T_STEP:g}",
        "wrdata tone.txt v(RFOUT)",
        ".endc",
        f".include {root}/benches/cputime.sp",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_copy(root):
    """The top subcircuit with trim_cmp replaced by probe sources on rep and ihalf."""
    path = os.path.join(root, "cells", "elmpa47.sp")
    text = open(path).read()
    out, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "elmpa47":
            out.append(line.replace(words[1], "elmpa47_bias", 1))
        elif words and words[0].lower().startswith("x") and words[-1].lower() == "trim_cmp":
            rep, ihalf = words[1], words[3]
            out += [f"Vrep_probe {rep} 0 dc {{v_rep}}", f"Vihalf_probe {ihalf} 0 dc {{v_ihalf}}"]
            found += 1
        else:
            out.append(line)
    if not any(line.split()[:2] == [".subckt", "elmpa47_bias"] for line in out if line.strip()):
        raise MeasureError(f"{path}: no subcircuit elmpa47")
    if found != 1:
        raise MeasureError(f"{path}: {found} trim_cmp instances, expected one")
    return "\n".join(out) + "\n"


def bias_deck(root, header, netlist, vdd, v_rep, v_ihalf):
    """Block run of the bias path and the core: replica and half-LSB currents against code, with
    rep and ihalf held where trim_cmp holds them in trim mode."""
    lines = [
        "model block runs: bias path and core, replica probed",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells()}",
        ".include bias_copy.sp",
        f".include {root}/benches/harness.sp",
        f".include {root}/benches/code_pins.sp",
        f".param v_rep={v_rep:.6g} v_ihalf={v_ihalf:.6g}",
        "Ven en_set 0 {vdd}",
        "Xen EN en_set VDD 0 sg13g2_buf_1",
        "Rin RFIN 0 50",
        "Rout RFOUT 0 50",
        "* pins of the removed comparator",
        "Rtrim TRIM 0 1meg",
        "Rclk CMP_CLK 0 1meg",
        "Rcmp CMP_OUT 0 1meg",
        "Rref IREF 0 1meg",
        "Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT"
        " elmpa47_bias",
        ".control",
        "set num_threads=1",
    ]
    for code in CODES:
        lines += set_code(code, vdd) + [
            "op",
            "let irep = -i(v.xdut.vrep_probe)", "let ihalf = -i(v.xdut.vihalf_probe)",
            f'echo "MODEL irep_{code} $&irep"', f'echo "MODEL ihalf_{code} $&ihalf"',
        ]
    lines += [".endc", f".include {root}/benches/cputime.sp", ".end"]
    return "\n".join(lines) + "\n"


def model_card(params):
    body = " ".join(f"{name}={params[name]:.8g}" for name in PARAMETERS)
    return f".model elmpa47m elmpa47 {body}"


def model_harness(params, vdd, vcc):
    return [
        f"Vvcc VCC 0 {vcc}", f"Vvcco VCCO 0 {vcc}", f"Vvdd VDD 0 {vdd}",
        f"Ven EN 0 {vdd}", "Vtrim TRIM 0 0",
    ] + [f"Vcode{bit} CODE{bit} 0 0" for bit in range(5)] + [
        "Iref 0 IREF dc 0",
        "Rcmp CMP_OUT 0 1meg",
        "Ndut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF CMP_OUT elmpa47m",
        model_card(params),
    ]


def model_search(vdd):
    """The production-test search at DC with the model's comparator; leaves the code in `code`."""
    lines = [f"alter vtrim dc = {vdd}", f"alter iref dc = {IREF_TRIM}"]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"alter vcode{bit} dc = {vdd}", "op", f"if v(CMP_OUT) < {vdd / 2}",
                  f"  alter vcode{bit} dc = 0", "end"]
    return lines + [
        "alter vtrim dc = 0", "alter iref dc = 0",
        "op",
        f"let code = (16*v(CODE4) + 8*v(CODE3) + 4*v(CODE2) + 2*v(CODE1) + v(CODE0))/{vdd}",
    ]


def model_deck(root, params, vdd, vcc):
    """The model's own production-test search with its comparator, then S21 at 46.8 GHz."""
    lines = ["model: trim by its comparator, then S21"] + model_harness(params, vdd, vcc) + [
        "Vac src 0 dc 0 ac 1", "Rsrc src RFIN 50", "Rload RFOUT 0 50",
        ".control",
        f"pre_osdi {root}/build/elmpa47.osdi",
    ] + model_search(vdd) + [
        "let iout = -i(vvcco)",
        'echo "MODEL code_m $&code"', 'echo "MODEL iout_m $&iout"',
        "ac lin 1 46.8G 46.8G",
        "let g = db(2*v(RFOUT))",
        'echo "MODEL s21_m $&g"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# parameters from the block runs

def enable_times(time, current, edge, settled):
    """Time constants of the model's enable law from the time to half the settled current and the
    time to stay within 10% of it: after a delay of tau_delay ln 2 the current rises with tau_rise,
    so the two times are the delay plus tau_rise ln 2 and plus tau_rise ln 10."""
    half = rfmeas.crossing_time(time, current, 0.5 * settled) - edge
    settle = rfmeas.settle_time(time, current, edge, final=settled)
    if not 0 < half < settle:
        raise MeasureError(f"half current at {half * 1e9:.3g} ns, settled at {settle * 1e9:.3g} ns: no delay and rise")
    tau_rise = (settle - half) / math.log(5)
    delay = half - tau_rise * math.log(2)
    if delay <= 0:
        raise MeasureError(f"the rise alone takes longer than the time to half current ({half * 1e9:.3g} ns)")
    return delay / math.log(2), tau_rise, half, settle


def wake_fit(folder, settled):
    time, (enable, current) = rfmeas.read_waves(os.path.join(folder, "wake.txt"), 2)
    edge = rfmeas.crossing_time(time, enable, 0.5 * float(np.max(enable)))
    return enable_times(time, current, edge, settled)


def tone_levels(folder, scale, gain_db):
    """Linear and measured output amplitudes of the tone levels."""
    time, (vout,) = rfmeas.read_waves(os.path.join(folder, "tone.txt"), 1)
    freq = math.atan(math.pi * F_TONE * T_STEP) / (math.pi * T_STEP)
    a_lin, a_out = [], []
    for k, level in enumerate(LEVELS_DBM):
        a_out.append(rfmeas.tone_amplitude(time, vout, freq, k * T_LEVEL + T_LEVEL / 3, (k + 1) * T_LEVEL))
        a_lin.append(source_amplitude(level) * scale / 2 * 10 ** (gain_db / 20))
    return a_lin, a_out


def parameters(macro, bias, folder):
    iout = need(macro, *[f"iout_{c}" for c in CODES])
    icc = need(macro, *[f"icc_{c}" for c in CODES])
    s21 = need(macro, *[f"s21_{c}" for c in CODES])
    irep = need(bias, *[f"irep_{c}" for c in CODES])
    ihalf = need(bias, *[f"ihalf_{c}" for c in CODES])
    code_t, iout_t, s21_t, scale, v_iref = need(macro, "code_t", "iout_t", "s21_t", "scale", "v_iref")
    params = dict(zip(("i_out0", "i_out1", "i_out2"), quadratic(CODES, iout)))
    params.update(zip(("i_cc0", "i_cc1", "i_cc2"), quadratic(CODES, icc)))
    params.update(zip(("i_rep0", "i_rep1", "i_rep2"), quadratic(CODES, irep)))
    params.update(zip(("s21_db0", "s21_db1", "s21_db2"), quadratic(CODES, s21)))
    params["i_half"] = float(np.mean(ihalf))
    a_lin, a_out = tone_levels(folder, scale, s21_t)
    params["a_sat"], params["p_rapp"] = fit_rapp(a_lin, a_out)
    params["tau_delay"], params["tau_rise"], _, t_settle = wake_fit(folder, iout_t)
    params["v_iref"] = v_iref
    return params, t_settle, a_lin, a_out


def write_params(path, params, corner):
    with open(path, "w") as stream:
        stream.write(f"# elmpa47 model parameters at {corner}, written by scripts/model.py run\n")
        for name in PARAMETERS:
            stream.write(f"{name} {params[name]:.8g}\n")


def parse_params(text, known, required, where="parameters"):
    """{name: value} from `name value` lines, # starting a comment; every name known, once, finite."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
            raise MeasureError(f"{where}:{number}: not `name value`: {line[:60]!r}")
        name, value = words[0], float(words[1])
        if name not in known:
            raise MeasureError(f"{where}:{number}: {name} is not a parameter of the model")
        if name in values:
            raise MeasureError(f"{where}:{number}: {name} given twice")
        if not math.isfinite(value):
            raise MeasureError(f"{where}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{where}: no value for {', '.join(missing)}")
    return values


def read_params(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    return parse_params(open(path).read(), PARAMETERS, PARAMETERS, str(path))


def command_environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return os.path.abspath(folder), header, netlist


def run(args):
    root = os.getcwd()
    folder, header, netlist = command_environment()
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not os.path.isfile(os.path.join(root, "build", "elmpa47.osdi")):
        raise MeasureError("build/elmpa47.osdi is missing: run make build")

    deck = os.path.join(folder, "macro.sp")
    open(deck, "w").write(macro_deck(root, header, netlist, vdd))
    macro = read_values(ngspice(deck, os.path.join(folder, "macro.log")))
    v_rep, v_ihalf = need(macro, "v_rep", "v_ihalf")

    open(os.path.join(folder, "bias_copy.sp"), "w").write(bias_copy(root))
    deck = os.path.join(folder, "bias.sp")
    open(deck, "w").write(bias_deck(root, header, netlist, vdd, v_rep, v_ihalf))
    bias = read_values(ngspice(deck, os.path.join(folder, "bias.log")))

    params, t_settle, a_lin, a_out = parameters(macro, bias, folder)
    write_params(os.path.join(folder, "model.params"), params, corner)
    for k, level in enumerate(LEVELS_DBM):
        print(f"note: tone level {level:g} dBm linear, {rfmeas.dbm(a_out[k]):.2f} dBm out, "
              f"compressed {20 * math.log10(a_lin[k] / a_out[k]):.2f} dB")

    deck = os.path.join(folder, "model.sp")
    open(deck, "w").write(model_deck(root, params, vdd, vcc))
    model = read_values(ngspice(deck, os.path.join(folder, "model.log")))
    code_m, s21_m = need(model, "code_m", "s21_m")
    code_t, s21_t = need(macro, "code_t", "s21_t")
    print(f"note: transistors trim to code {code_t:.0f} on the output current, the model to {code_m:.0f}"
          " on its replica and comparator")
    print(f"s21_transistor_db = {s21_t:.3f}")
    print(f"s21_model_db = {s21_m:.3f}")
    print(f"s21_abs_error_db = {abs(s21_m - s21_t):.3f}")
    print(f"p1db_model_dbm = {rapp_p1db_dbm(params['a_sat'], params['p_rapp']):.3f}")
    print(f"t_settle_ns = {t_settle * 1e9:.3f}")


# sweeps from the model alone

SWEEP_PIN_DBM = tuple(range(-35, 6))
SWEEP_T_LEVEL = 1e-9


def sweep_deck(root, params, vdd, vcc):
    """Compression in 1 dB input steps, every code at DC and in ac, and the EN edge."""
    levels = " ".join(
        f"{k * SWEEP_T_LEVEL + (1e-12 if k else 0):.6g} {source_amplitude(pin):.6g} "
        f"{(k + 1) * SWEEP_T_LEVEL:.6g} {source_amplitude(pin):.6g}" for k, pin in enumerate(SWEEP_PIN_DBM))
    lines = ["model sweeps"] + model_harness(params, vdd, vcc) + [
        "* available source power in 1 dB steps, one level a nanosecond",
        f"Vamp amp 0 pwl({levels})",
        "Vtone on 0 dc 0",
        f"Bsrc tone 0 v = v(amp)*v(on)*sin(2*pi*{F_TONE:g}*time)",
        "Vac src tone dc 0 ac 1", "Rsrc src RFIN 50", "Rload RFOUT 0 50",
        ".control",
        f"pre_osdi {root}/build/elmpa47.osdi",
    ]
    for code in range(32):
        lines += set_code(code, vdd) + [
            "op", "let iout = -i(vvcco)", "let icc = -i(vvcc)",
            f'echo "CODE{code} iout $&iout"', f'echo "CODE{code} icc $&icc"',
            "ac lin 1 46.8G 46.8G", "let g = db(2*v(RFOUT))", f'echo "CODE{code} s21 $&g"',
        ]
    lines += set_code(0, vdd) + model_search(vdd) + [
        'echo "MODEL code_m $&code"',
        "alter vtone dc = 1",
        f"tran 0.5p {len(SWEEP_PIN_DBM) * SWEEP_T_LEVEL:.6g} 0 0.5p",
        "wrdata sweep_tone.txt v(RFOUT)",
        "alter vtone dc = 0",
        f"alter ven pwl = [ 0 0 {EN_EDGE:.6g} 0 {EN_EDGE + 0.1e-9:.6g} {vdd} ]",
        f"tran 0.05n {T_WAKE:.6g}",
        "let iout = -i(vvcco)",
        "wrdata sweep_wake.txt v(EN) iout",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_codes(log):
    table = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0].startswith("CODE") and words[0][4:].isdigit():
            if len(words) != 3:
                raise MeasureError(f"garbled line: {line.strip()[:80]}")
            table.setdefault(int(words[0][4:]), {})[words[1]] = float(words[2])
    if sorted(table) != list(range(32)) or any(len(row) != 3 for row in table.values()):
        raise MeasureError("the code sweep did not report iout, icc and s21 at all 32 codes")
    return table


def header_supplies(path):
    """vdd and vcc from a run's header.spice."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    for line in open(path):
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] in ("vdd", "vcc"):
            found[words[1]] = float(words[2])
    if sorted(found) != ["vcc", "vdd"]:
        raise MeasureError(f"{path}: no .param vdd and vcc")
    return found["vdd"], found["vcc"]


def sweep(args):
    """Sweeps from the parameters that the model bench wrote in its run folder."""
    root = os.getcwd()
    params = read_params(os.path.join(args.run, "model.params"))
    vdd, vcc = header_supplies(os.path.join(args.run, "header.spice"))
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "sweep.sp")
    open(deck, "w").write(sweep_deck(root, params, vdd, vcc))
    log = ngspice(deck, os.path.join(folder, "sweep.log"))
    codes = read_codes(log)
    (code_m,) = need(read_values(log), "code_m")

    time, (vout,) = rfmeas.read_waves(os.path.join(folder, "sweep_tone.txt"), 1)
    pout = [rfmeas.dbm(rfmeas.tone_amplitude(time, vout, F_TONE, (k + 0.5) * SWEEP_T_LEVEL,
                                             (k + 1) * SWEEP_T_LEVEL)) for k in range(len(SWEEP_PIN_DBM))]
    p1db = rfmeas.p1db_out(SWEEP_PIN_DBM, pout)
    with open(os.path.join(folder, "compression.csv"), "w") as stream:
        stream.write("pin_dbm,pout_dbm,gain_db\n")
        for pin, out in zip(SWEEP_PIN_DBM, pout):
            stream.write(f"{pin},{out:.4f},{out - pin:.4f}\n")
    with open(os.path.join(folder, "codes.csv"), "w") as stream:
        stream.write("code,iout_ma,icc_ma,s21_db,p_dc_mw\n")
        for code in range(32):
            row = codes[code]
            power = 1e3 * vcc * (row["iout"] + row["icc"])
            stream.write(f"{code},{1e3 * row['iout']:.4f},{1e3 * row['icc']:.4f},{row['s21']:.4f},{power:.3f}\n")
    wake_time, (enable, current) = rfmeas.read_waves(os.path.join(folder, "sweep_wake.txt"), 2)
    edge = rfmeas.crossing_time(wake_time, enable, 0.5 * float(np.max(enable)))
    final = codes[int(round(code_m))]["iout"]
    settle = rfmeas.settle_time(wake_time, current, edge, final=final)
    with open(os.path.join(folder, "wake.csv"), "w") as stream:
        stream.write("t_ns,en_v,iout_ma\n")
        for t, e, i in zip(wake_time, enable, current):
            stream.write(f"{(t - edge) * 1e9:.4f},{e:.4f},{1e3 * i:.5f}\n")
    s21 = [codes[code]["s21"] for code in range(32)]
    summary = {"p1db_out_dbm": p1db, "gain_db": pout[0] - SWEEP_PIN_DBM[0], "code": code_m,
               "s21_code_db": codes[int(round(code_m))]["s21"], "s21_min_db": min(s21), "s21_max_db": max(s21),
               "t_settle_ns": settle * 1e9}
    with open(os.path.join(folder, "summary.txt"), "w") as stream:
        for name, value in summary.items():
            stream.write(f"{name} {value:.4f}\n")
    print(" ".join(f"{name} {value:.3f}" for name, value in summary.items()))


def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run")
    sweeps = commands.add_parser("sweep")
    sweeps.add_argument("run", help="the model bench's run folder at one corner")
    sweeps.add_argument("out")
    args = parser.parse_args(argv)
    if args.command == "run":
        run(args)
    else:
        sweep(args)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
