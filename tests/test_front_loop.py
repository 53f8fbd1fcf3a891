import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
import front_loop_bench as bench
import front_loop_post as post
import test_loop as model
from sicapo_measure import MeasureError


def write_sweep(path, vectors):
    columns = [model.FREQUENCY]
    for vector in vectors:
        columns += [np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def write_case(folder, case, gm, output=None):
    residue = post.RESIDUES[case] if output is None else output
    (folder / f"loop_{case}_op.dat").write_text(f"1.8 {residue} 1e-6 2e-5\n")

    # closed loop from the references, ideal gain minus the digit
    saved = model.GM
    model.GM = gm
    loop_gain = model.bode_loop_gain(model.FREQUENCY)
    gain = -post.DIGITS[case] * loop_gain / (1 + loop_gain)
    half = np.full(len(model.FREQUENCY), 0.5)
    write_sweep(folder / f"loop_{case}_closed.dat", [half, -half, gain / 2, -gain / 2])

    impedance = model.two_port_impedance(model.FREQUENCY, gm=gm)
    for column, node in enumerate(["sum", "out"]):
        inside, outside = impedance[:, 0, column], impedance[:, 1, column]
        write_sweep(folder / f"loop_{case}_{node}.dat", [inside / 2, -inside / 2, outside / 2, -outside / 2])

    driven = model.broken_loop(model.FREQUENCY, 1, 0)
    injected = model.broken_loop(model.FREQUENCY, 0, 1)
    model.GM = saved
    write_sweep(folder / f"loop_{case}_cmfb_voltage.dat", [driven[:, 0], driven[:, 1]])
    write_sweep(folder / f"loop_{case}_cmfb_current.dat", [injected[:, 3]])
    for booster in post.BOOSTERS:
        for mode, sign in post.MODES.items():
            name = f"loop_{case}_{booster}boost{mode}"
            write_sweep(folder / f"{name}_voltage.dat",
                        [driven[:, 0], sign * driven[:, 0], driven[:, 1], sign * driven[:, 1]])
            write_sweep(folder / f"{name}_current.dat", [injected[:, 3], sign * injected[:, 3]])
    return 20 * np.log10(abs(loop_gain[0]))


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.measure_loops()
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_worst_residue_in_either_order(tmp_path, monkeypatch, capsys):
    for weak in ("zero", "plus"):
        folder = tmp_path / weak
        folder.mkdir()
        expected = {case: write_case(folder, case, model.GM / (4 if case == weak else 1)) for case in post.RESIDUES}
        values = figures(folder, monkeypatch, capsys)
        assert values["dc_gain_db"] == pytest.approx(expected[weak], abs=1e-3)
        assert values["dc_gain_db"] == pytest.approx(min(expected.values()), abs=1e-3)
        assert values["ugf_mhz"] == pytest.approx(values[f"ugf_{weak}_mhz"])
        assert values["ib_front_ua"] == pytest.approx(20.0)


def test_a_wrong_operating_point_fails(tmp_path, monkeypatch, capsys):
    for case in post.RESIDUES:
        write_case(tmp_path, case, model.GM, output=0.0 if case == "plus" else None)
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch, capsys)


def test_a_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    for case in post.RESIDUES:
        write_case(tmp_path, case, model.GM)
    (tmp_path / "loop_plus_pboost0_current.dat").unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch, capsys)


CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_start_levels_keep_the_nodes_only():
    levels = bench.start_levels(os.path.join(CASES, "front_loop_start.txt"), 0.8)
    assert levels == {"above1": 1.8, "b1p": 5.000022e-01, "ibf": 7.121345e-01,
                      "xcore.sp": 9.024955e-01, "xcore.xota.fp": 1.48553}


def test_start_levels_reject_an_output_off_its_residue():
    with pytest.raises(MeasureError):
        bench.start_levels(os.path.join(CASES, "front_loop_start.txt"), -0.8)
    with pytest.raises(MeasureError):
        bench.start_levels(os.path.join(CASES, "front_loop_start.txt"), 0.4)


def test_start_levels_reject_a_garbled_or_missing_file(tmp_path):
    lines = open(os.path.join(CASES, "front_loop_start.txt")).read().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:3] + ["xcore.sn = nine"] + lines[3:]) + "\n")
    with pytest.raises(MeasureError):
        bench.start_levels(str(garbled), 0.8)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(line for line in lines if not line.startswith("o1n")) + "\n")
    with pytest.raises(MeasureError):
        bench.start_levels(str(cut), 0.8)
    with pytest.raises(MeasureError):
        bench.start_levels(str(tmp_path / "absent.txt"), 0.8)


def test_case_text_sets_the_pass_and_the_levels():
    text = bench.case_text(-0.8, -1, False, True, {"xcore.sp": 0.9025})
    assert text.splitlines() == [".param residue=-0.8 digit=-1 start=0 internal=1",
                                 ".nodeset v(xcore.sp)=9.025000e-01"]
    assert bench.case_text(1e-3, 1, True, False).splitlines() == [
        ".param residue=0.001 digit=1 start=1 internal=0"]
