import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "devices.py"


def kit(tmp_path, hv=True):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sg13g2_moslv_mod.lib").write_text(
        ".subckt sg13_lv_nmos d g s b w=1u l=1u\n.ends\n.subckt sg13_lv_pmos d g s b w=1u l=1u\n.ends\n")
    (models / "sg13g2_moshv_mod.lib").write_text(
        ".subckt sg13_hv_nmos d g s b w=1u l=1u\n.ends\n" if hv else "* empty\n")
    (models / "sg13g2_hbt_mod.lib").write_text(".subckt npn13G2 c b e s\n.ends\n")
    (models / "resistors_mod.lib").write_text(".subckt rppd 1 2 bn w=1u l=1u\n.ends\n")
    return models


def cell(tmp_path, name, body):
    path = tmp_path / f"{name}.sp"
    path.write_text(f"* {name}\n.subckt {name} a b gnd\n{body}.ends {name}\n")
    return str(path)


def run(models, *cells):
    return subprocess.run([sys.executable, str(SCRIPT), "count", str(models), *cells],
                          capture_output=True, text=True)


def figure(output):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith("non_lv_mos = ")]
    assert len(values) == 1
    return int(values[0])


LV = "XM1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u m=2\nXM2 a b a a sg13_lv_pmos w=1u l=0.13u\n"
HV = "XQSW a b gnd gnd sg13_hv_nmos w=10u l=0.45u m=4\n"
OTHER = "XQ1 a b gnd gnd npn13G2 Nx=1\nXR1 a b gnd rppd w=0.5u l=10u b=0\n"


@pytest.mark.parametrize("order", [1, -1])
def test_counts_the_mos_that_are_not_lv_in_either_order(tmp_path, order):
    models = kit(tmp_path)
    cells = [cell(tmp_path, "one", LV + OTHER), cell(tmp_path, "two", HV + LV + HV.replace("XQSW", "XQHS"))]
    result = run(models, *cells[::order])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 2
    assert "two.XQSW is sg13_hv_nmos" in result.stdout and "two.XQHS" in result.stdout
    assert "6 MOS instances" in result.stdout


def test_lv_only_reads_zero_and_a_continued_line_is_one_instance(tmp_path):
    models = kit(tmp_path)
    body = LV + "XM3 a b gnd gnd\n+ sg13_lv_nmos w=1u l=0.13u\n" + OTHER
    result = run(models, cell(tmp_path, "one", body))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0
    assert "3 MOS instances" in result.stdout


def test_a_cell_of_the_project_is_not_a_device(tmp_path):
    models = kit(tmp_path)
    cells = [cell(tmp_path, "leaf", LV), cell(tmp_path, "top", "X1 a b gnd leaf\n" + HV)]
    result = run(models, *cells)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 1


@pytest.mark.parametrize("body", ["XM1 a b gnd gnd nokit_nmos w=1u l=1u\n", "XM1 w=1u\n"])
def test_an_unknown_or_garbled_instance_fails(tmp_path, body):
    result = run(kit(tmp_path), cell(tmp_path, "one", LV + body))
    assert result.returncode != 0
    assert "non_lv_mos" not in result.stdout


def test_a_missing_cell_or_kit_library_fails(tmp_path):
    models = kit(tmp_path)
    result = run(models, cell(tmp_path, "one", LV), str(tmp_path / "gone.sp"))
    assert result.returncode != 0 and "non_lv_mos" not in result.stdout
    (models / "sg13g2_moshv_mod.lib").unlink()
    result = run(models, cell(tmp_path, "two", LV))
    assert result.returncode != 0 and "non_lv_mos" not in result.stdout


def test_a_file_without_a_subckt_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing here\n")
    result = run(kit(tmp_path), str(path))
    assert result.returncode != 0 and "non_lv_mos" not in result.stdout
