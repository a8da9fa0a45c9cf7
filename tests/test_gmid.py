# gm/ID table tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"

spec = importlib.util.spec_from_file_location("gmid", ROOT / "tools" / "gmid.py")
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.4


def write_wrdata(path, *columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write("".join(f" {value:.8e} " for value in row) + "\n")
    return path


def square_law_table(width=2.0, threshold=0.5, gain_factor=4e-4):
    vgs = np.round(np.arange(0.6, 1.8001, 0.01), 6)
    overdrive = vgs - threshold
    current = 0.5 * gain_factor * overdrive**2
    gm = gain_factor * overdrive
    gds = current / 10
    return gmid.derive(vgs, current, gm, gds, width)


def test_weak_inversion_gm_id(tmp_path):
    vgs = np.arange(0, 0.5001, 0.01)
    current = 1e-15 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))
    gm = current / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    gds = gm / 200
    vdsat = np.full_like(vgs, 0.04)
    path = write_wrdata(tmp_path / "sweep.txt", vgs, current, gm, gds, vdsat)

    data = gmid.read_sweep(path, rows=vgs.size)
    table = gmid.derive(*data[:, :4].T, 2.0, vdsat=data[:, 4])

    expected = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    assert np.allclose(table["gm_id"], expected, rtol=0.01)
    assert np.allclose(table["id_w"], current / 2.0, rtol=1e-6)
    assert np.allclose(table["gain"], 200, rtol=1e-6)
    assert table["vdsat_source"] == "model"


def test_pfet_signs_are_dropped():
    table = gmid.derive([0, -0.5], [-1e-9, -2e-9], [2e-8, 4e-8], [1e-10, 2e-10], 1.0)

    assert np.allclose(table["vgs"], [0, 0.5])
    assert np.allclose(table["gm_id"], 20)


def test_square_law_vdsat_estimate():
    table = square_law_table()

    # Check the grid point at an overdrive of 0.2 V
    point = gmid.at_gm_id(table, 10)
    assert table["vdsat_source"] == "estimate"
    assert point["vgs"] == pytest.approx(0.7, rel=1e-3)
    assert point["vdsat"] == pytest.approx(0.2, rel=1e-3)
    assert point["id_w"] == pytest.approx(0.5 * 4e-4 * 0.2**2 / 2.0, rel=1e-3)

    # Check a point between grid steps
    point = gmid.at_gm_id(table, 12)
    assert point["vdsat"] == pytest.approx(2 / 12, rel=0.01)
    assert point["id_w"] == pytest.approx(0.5 * 4e-4 * (2 / 12) ** 2 / 2.0, rel=0.01)


def test_out_of_range_is_not_reached():
    table = square_law_table()
    assert table["gm_id"].max() == pytest.approx(20)

    assert gmid.at_gm_id(table, 25) is None
    assert gmid.at_gm_id(table, 1) is None


def test_highest_crossing_is_taken():
    vgs = np.arange(0, 1.0001, 0.1)
    gm_id = np.array([25, 20, 15, 14, 16, 17, 15, 10, 5, 3, 2], dtype=float)
    current = 1e-9 * np.exp(vgs)
    table = gmid.derive(vgs, current, gm_id * current, current / 50, 1.0)

    point = gmid.at_gm_id(table, 15.5)
    assert point["vgs"] == pytest.approx(0.575, rel=1e-6)


def test_read_good_case():
    data = gmid.read_sweep(CASES / "good.txt", rows=3)

    assert data.shape == (3, 5)
    assert data[1, 2] == pytest.approx(1.16146268e-11)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", [
    "empty.txt",
    "text_in_number.txt",
    "truncated_last_row.txt",
    "wrong_column_count.txt",
    "short_row.txt",
    "not_finite.txt",
])
def test_garbled_sweep_raises(name):
    with pytest.raises(ValueError):
        gmid.read_sweep(CASES / name)


def test_short_sweep_raises():
    with pytest.raises(ValueError, match="rows"):
        gmid.read_sweep(CASES / "good.txt", rows=181)


def test_deck_instance_line():
    text = gmid.deck("nfet_01v8", "n", 0.5, "/pdk/sky130.lib.spice")
    assert "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58" in text
    assert "@m.xm1.msky130_fd_pr__nfet_01v8[gm]" in text
    assert "set num_threads=1" in text
    assert "dc VG 0 1.8 0.01" in text

    text = gmid.deck("pfet_01v8_lvt", "p", 1, "/pdk/sky130.lib.spice")
    assert "VD d 0 -0.9" in text
    assert "dc VG 0 -1.8 -0.01" in text


def test_missing_pdk_fails(tmp_path, capsys):
    code = gmid.main(["--pdk-root", str(tmp_path), "--out", str(tmp_path / "out")])

    assert code != 0
    assert "model library not found" in capsys.readouterr().err


@pytest.mark.parametrize("script, message", [
    ("echo simulating; exit 1", "exited with 1"),
    ("echo 'Error: incomplete or empty netlist'; exit 0", "reported an error"),
    ("printf ' 0.0  1e-9  2e-8  1e-10  0.04 \\n' > sweep.txt", "rows"),
    ("exit 0", "does not exist"),
])
def test_simulator_failure_raises(tmp_path, monkeypatch, script, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")

    with pytest.raises(gmid.SweepError, match=message):
        gmid.run_sweep("nfet_01v8", "n", 1, tmp_path / "sky130.lib.spice")
