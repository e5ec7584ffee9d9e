import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "stress.py")
CASES = os.path.join(HERE, "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


def generate(tmp_path, case, nodes, kind="lvmos", top="pair", window=None):
    output = tmp_path / "stress.sp"
    extra = ["--window", window] if window else []
    result = subprocess.run([sys.executable, SCRIPT, kind, str(output), "--cells", os.path.join(CASES, case),
                             "--top", top, "--instance", "xdut", "--nodes", nodes, *extra],
                            capture_output=True, text=True)
    return result, output


def simulate(tmp_path, stress, drains, gates):
    return run_deck(tmp_path, f"""stress test
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.include {CASES}/lvmos_pair.sp
Vd1 d1 0 pwl(0 0 1n {drains[0]})
Vd2 d2 0 pwl(0 0 1n {drains[1]})
Vg1 g1 0 pwl(0 0 1n {gates[0]})
Vg2 g2 0 pwl(0 0 1n {gates[1]})
Xdut d1 d2 g1 g2 0 pair
.control
tran 10p 2n
.endc
.include {stress}
.end
""")


def run_deck(tmp_path, text):
    shutil.copy(os.path.join(MODELS, ".spiceinit"), tmp_path / ".spiceinit")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and line.startswith(("lv_", "vce_")):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("drains, gates, worst", [((1.5, 0.2), (1.0, 1.25), "xdut.xinner.xm2"),
                                                 ((0.2, 1.5), (1.25, 1.0), "xdut.xm1")])
def test_worst_device_in_either_order(tmp_path, drains, gates, worst):
    generated, stress = generate(tmp_path, "lvmos_pair.sp", "d1 d2 g1 g2 0")
    assert generated.returncode == 0, generated.stderr
    result, figures = simulate(tmp_path, stress, drains, gates)
    assert result.returncode == 0, result.stdout[-2000:]
    # gate to source 1.25 V on one device beats 1.0 V on the other
    assert figures["lv_vg_max_v"] == pytest.approx(1.25, abs=0.01)
    # the conducting device with 1.5 V across it, not the other at 0.2 V
    assert figures["lv_vds_on_max_v"] == pytest.approx(1.5, abs=0.01)
    assert f"gate {worst}" in result.stdout


def test_off_device_is_kept_apart(tmp_path):
    generated, stress = generate(tmp_path, "lvmos_pair.sp", "d1 d2 g1 g2 0")
    result, figures = simulate(tmp_path, stress, (1.7, 0.1), (0.0, 1.2))
    assert figures["lv_vds_off_max_v"] == pytest.approx(1.7, abs=0.01)
    assert figures["lv_vds_on_max_v"] == pytest.approx(0.1, abs=0.02)


def test_save_list_holds_every_read_node_and_no_ground(tmp_path):
    output, save = tmp_path / "stress.sp", tmp_path / "save.sp"
    result = subprocess.run([sys.executable, SCRIPT, "lvmos", str(output), "--save", str(save), "--cells",
                             os.path.join(CASES, "lvmos_pair.sp"), "--top", "pair", "--instance", "xdut",
                             "--nodes", "d1 d2 g1 g2 0"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    line = [text for text in save.read_text().splitlines() if text.startswith("save ")][0]
    assert sorted(line.split()[1:]) == ["v(d1)", "v(d2)", "v(g1)", "v(g2)"]


def test_saved_nodes_are_enough_for_the_figures(tmp_path):
    output, save = tmp_path / "stress.sp", tmp_path / "save.sp"
    subprocess.run([sys.executable, SCRIPT, "lvmos", str(output), "--save", str(save), "--cells",
                    os.path.join(CASES, "lvmos_pair.sp"), "--top", "pair", "--instance", "xdut",
                    "--nodes", "d1 d2 g1 g2 0"], check=True)
    result, figures = run_deck(tmp_path, f"""stress test with a save list
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.include {CASES}/lvmos_pair.sp
Vd1 d1 0 pwl(0 0 1n 1.5)
Vd2 d2 0 pwl(0 0 1n 0.2)
Vg1 g1 0 pwl(0 0 1n 1.0)
Vg2 g2 0 pwl(0 0 1n 1.25)
Xdut d1 d2 g1 g2 0 pair
.include {save}
.control
tran 10p 2n
.endc
.include {output}
.end
""")
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["lv_vg_max_v"] == pytest.approx(1.25, abs=0.01)
    assert figures["lv_vds_on_max_v"] == pytest.approx(1.5, abs=0.01)


def test_refuses_wrong_node_count(tmp_path):
    generated, _ = generate(tmp_path, "lvmos_unknown.sp", "d1 d2 g1 g2 0")
    assert generated.returncode != 0
    assert "nodes" in generated.stderr


def test_refuses_missing_top(tmp_path):
    generated, _ = generate(tmp_path, "lvmos_pair.sp", "a b")
    assert generated.returncode != 0


def run_cascode(tmp_path, stress, vout, vmid):
    return run_deck(tmp_path, f"""vce test
.lib {MODELS}/models/cornerHBT.lib hbt_typ
.include {CASES}/hbt_cascode.sp
Vout out 0 {vout}
Vmid mid 0 {vmid}
Vin in 0 0
Xdut out mid in 0 cascode
.control
tran 10p 2n
.endc
.include {stress}
.end
""")


@pytest.mark.parametrize("ce_peak, cb_peak", [(1.4, 2.9), (0.9, 3.3)])
def test_vce_peaks_by_role_inside_window(tmp_path, ce_peak, cb_peak):
    generated, stress = generate(tmp_path, "hbt_cascode.sp", "out mid in 0", kind="vce", top="cascode",
                                 window="1n 2n")
    assert generated.returncode == 0, generated.stderr
    # each peak lies inside the window, and a larger spike outside it must not count
    result, figures = run_cascode(tmp_path, stress, f"pwl(0 0 0.5n 3.7 0.9n 0 1.5n {ce_peak + cb_peak} 1.9n 0)",
                                  f"pwl(0 0 0.5n 1.5 0.9n 0 1.5n {ce_peak} 1.9n 0)")
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["vce_ce_peak_v"] == pytest.approx(ce_peak, abs=0.01)
    assert figures["vce_cb_peak_v"] == pytest.approx(cb_peak, abs=0.01)


def test_vce_refuses_netlist_without_cb(tmp_path):
    generated, _ = generate(tmp_path, "lvmos_pair.sp", "d1 d2 g1 g2 0", kind="vce", window="0 1n")
    assert generated.returncode != 0


def test_vce_window_outside_record_prints_negative(tmp_path):
    generated, stress = generate(tmp_path, "hbt_cascode.sp", "out mid in 0", kind="vce", top="cascode",
                                 window="5n 6n")
    result, figures = run_cascode(tmp_path, stress, "2.0", "1.0")
    assert figures["vce_ce_peak_v"] < 0 and figures["vce_cb_peak_v"] < 0
