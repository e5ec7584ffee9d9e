import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "scripts", "cputime.py")


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def write_run(folder, bench, where, seconds=None, text=None):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    if text is None:
        text = f"No. of Data Rows : 10\nTotal elapsed time (seconds) = {seconds:.3f} \n"
    (run / "run.log").write_text("Circuit: test\n" + text)
    return run


def bench_row(output, bench):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 5 and words[1] == bench:
            return int(words[2]), float(words[3]), float(words[4])
    raise AssertionError(f"no row for {bench} in {output!r}")


def total(output):
    for line in output.splitlines():
        if line.startswith("all benches"):
            return float(line.split()[-1])
    raise AssertionError(f"no sum in {output!r}")


@pytest.fixture
def config(tmp_path):
    folder = tmp_path / "elmpa47"
    write_run(folder, "trim", "tt", 60)
    write_run(folder, "trim", "slow_hot_sample_3", 120)
    write_run(folder, "compression", "tt", 300)
    return folder


# sums and worsts

def test_sums_a_bench_and_all(config):
    result = run_script("report", str(config))
    assert result.returncode == 0, result.stderr
    assert bench_row(result.stdout, "trim") == (2, 2.0, 3.0)
    assert bench_row(result.stdout, "compression") == (1, 5.0, 5.0)
    assert total(result.stdout) == pytest.approx(8.0)


@pytest.mark.parametrize("order", [(30, 90), (90, 30)])
def test_longest_in_either_order(tmp_path, order):
    folder = tmp_path / "core"
    write_run(folder, "ratio", "tt_sample_1", order[0])
    write_run(folder, "ratio", "tt_sample_2", order[1])
    result = run_script("report", str(folder))
    assert bench_row(result.stdout, "ratio") == (2, 1.5, 2.0)


def test_adds_configurations(config, tmp_path):
    other = tmp_path / "pa_out_core"
    write_run(other, "ratio", "tt_sample_1", 6)
    result = run_script("report", str(config), str(other))
    assert total(result.stdout) == pytest.approx(8.1)


def test_takes_the_last_line(tmp_path):
    folder = tmp_path / "c"
    write_run(folder, "sparams", "tt", text="Total elapsed time (seconds) = 1.0\nTotal elapsed time (seconds) = 120.0\n")
    assert bench_row(run_script("report", str(folder)).stdout, "sparams")[2] == pytest.approx(2.0)


# the line that ngspice really prints

def test_reads_what_ngspice_prints(tmp_path):
    deck = tmp_path / "spec" / "rc" / "tt" / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(f"""rc
R1 a 0 1k
C1 a 0 1n
V1 a 0 pulse(0 1 0 1n 1n 1u 2u)
.control
tran 1n 10u
.endc
.include {ROOT}/benches/cputime.sp
.end
""")
    with open(deck.with_name("run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, check=True)
    deck.with_name("run.log.cmd").write_text("ngspice\n")
    result = run_script("report", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "printed no time" not in result.stdout
    runs, longest, summed = bench_row(result.stdout, "rc")
    assert runs == 1 and 0 <= summed < 1


# stopped runs and bad input

def test_stopped_run_counts_its_file_times(tmp_path):
    folder = tmp_path / "c"
    run = write_run(folder, "trim", "fast_hot_sample_2", text="Error: timestep too small\n")
    os.utime(run / "run.log.cmd", (1000, 1000))
    os.utime(run / "run.log", (1180, 1180))
    result = run_script("report", str(folder))
    assert result.returncode == 0, result.stderr
    assert bench_row(result.stdout, "trim") == (1, 3.0, 3.0)
    assert "1 run(s) of c trim printed no time" in result.stdout
    assert "fast_hot_sample_2/run.log first" in result.stdout


def test_command_bench_counts_its_file_times(tmp_path):
    folder = tmp_path / "c"
    write_run(folder, "trim", "tt", 60)
    run = folder / "spec" / "model" / "slow_hot"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("cd . && python3 scripts/model.py run\n")
    (run / "command.log").write_text("s21_abs_error_db = 0.005\n")
    os.utime(run / "command.log.cmd", (1000, 1000))
    os.utime(run / "command.log", (1150, 1150))
    result = run_script("report", str(folder))
    assert result.returncode == 0, result.stderr
    assert bench_row(result.stdout, "model") == (1, 2.5, 2.5)
    assert total(result.stdout) == pytest.approx(3.5)
    assert "slow_hot/command.log first" in result.stdout


def test_missing_folder_fails(tmp_path):
    result = run_script("report", str(tmp_path / "nothing"))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    result = run_script("report", str(tmp_path))
    assert result.returncode != 0
    assert "no bench run" in result.stderr


def test_garbled_time_fails(tmp_path):
    folder = tmp_path / "c"
    write_run(folder, "trim", "tt", text="Total elapsed time (seconds) = 1.2.3\n")
    result = run_script("report", str(folder))
    assert result.returncode != 0
    assert "no number" in result.stderr


def test_stopped_run_without_command_file_fails(tmp_path):
    folder = tmp_path / "c"
    run = write_run(folder, "trim", "tt", text="killed\n")
    (run / "run.log.cmd").unlink()
    assert run_script("report", str(folder)).returncode != 0


def test_garbled_record_fails(config, tmp_path):
    record = tmp_path / "record.json"
    record.write_text("{\"cpu\": 3}")
    result = run_script("report", str(config), "--record", str(record))
    assert result.returncode != 0
    assert "not a CPU time record" in result.stderr


# whole-command record

def test_run_records_the_children(tmp_path):
    record = tmp_path / "record.json"
    burn = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
    result = run_script("run", str(record), "--", sys.executable, "-c", burn)
    assert result.returncode == 0, result.stderr
    seconds = json.loads(record.read_text())["cpu_s"]
    assert 0.4 <= seconds < 0.8
    shown = run_script("report", str(write_run(tmp_path / "c", "x", "tt", 1).parent.parent.parent), "--record", str(record))
    assert f"{seconds / 60:.2f} CPU minutes" in shown.stdout


def test_whole_commands_are_summed(tmp_path):
    folder = write_run(tmp_path / "c", "x", "tt", 1).parent.parent.parent
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    first.write_text(json.dumps({"cpu_s": 600.0}))
    second.write_text(json.dumps({"cpu_s": 60.0}))
    for order in ((first, second), (second, first)):
        shown = run_script("report", str(folder), "--record", str(order[0]), "--record", str(order[1]))
        assert shown.returncode == 0, shown.stderr
        assert "whole commands, CPU minutes: 11.00" in shown.stdout


def test_run_passes_the_exit_code(tmp_path):
    result = run_script("run", str(tmp_path / "r.json"), "--", sys.executable, "-c", "raise SystemExit(3)")
    assert result.returncode == 3
