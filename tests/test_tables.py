import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tables"))

import gmid  # noqa: E402
import sweep  # noqa: E402

HEADER = "l_um,vgs,id_per_um,gm_id,gm_gds,ft_ghz,vth,vov"

# synthetic curve: vgs, id_per_um, gm_id, gm_gds, ft_ghz
# The first row sits below the gm/ID peak, as deep weak inversion does.
CURVE = [
    (0.1, 0.5e-6, 18.0, 30.0, 0.5),
    (0.2, 1e-6, 20.0, 28.0, 1.0),
    (0.4, 4e-6, 15.0, 24.0, 5.0),
    (0.6, 10e-6, 10.0, 20.0, 20.0),
    (0.8, 20e-6, 5.0, 16.0, 40.0),
]


def write_table(folder, device="nfet_01v8", corner="tt", rows=None, lengths=(0.15,), ft_scale=1.0, reverse=False):
    lines = ["# synthetic table", HEADER]
    for length in lengths:
        block = []
        for vgs, current, gm_id, gain, ft in rows or CURVE:
            block.append(f"{length},{vgs},{current},{gm_id},{gain},{ft * ft_scale},0.5,{vgs - 0.5:.3f}")
        lines += block[::-1] if reverse else block
    path = Path(folder) / f"{device}_{corner}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# lookup against gm/ID

def test_lookup_interpolates_between_rows(tmp_path):
    write_table(tmp_path)
    # gm/ID 12.5 is halfway from vgs 0.4 to 0.6
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 12.5, "id_per_um", tmp_path) == pytest.approx(7e-6, rel=1e-9)
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 12.5, "ft_ghz", tmp_path) == pytest.approx(12.5, rel=1e-9)
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 12.5, "gm_gds", tmp_path) == pytest.approx(22.0, rel=1e-9)


def test_lookup_exact_row(tmp_path):
    write_table(tmp_path)
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 10.0, "id_per_um", tmp_path) == pytest.approx(10e-6, rel=1e-9)


def test_lookup_takes_strong_inversion_branch(tmp_path):
    write_table(tmp_path)
    # gm/ID 18 occurs at vgs 0.1 and again at vgs 0.28; the second one counts
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 18.0, "id_per_um", tmp_path) == pytest.approx(2.2e-6, rel=1e-9)
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 18.0, "vgs", tmp_path) == pytest.approx(0.28, rel=1e-9)


def test_row_order_in_file_does_not_matter(tmp_path):
    forward = tmp_path / "forward"
    backward = tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    write_table(forward)
    write_table(backward, reverse=True)
    for gm_id in (6.0, 12.5, 19.0):
        assert gmid.lookup("nfet_01v8", 0.15, "tt", gm_id, "ft_ghz", forward) == pytest.approx(
            gmid.lookup("nfet_01v8", 0.15, "tt", gm_id, "ft_ghz", backward)
        )


def test_lengths_are_kept_apart(tmp_path):
    path = write_table(tmp_path, lengths=(0.15,))
    short = [f"0.5,{vgs},{current * 0.25},{gm_id},{gain},{ft},0.5,{vgs - 0.5:.3f}" for vgs, current, gm_id, gain, ft in CURVE]
    path.write_text(path.read_text() + "\n".join(short) + "\n")
    assert gmid.lookup("nfet_01v8", 0.5, "tt", 10.0, "id_per_um", tmp_path) == pytest.approx(2.5e-6)
    assert gmid.lookup("nfet_01v8", 0.15, "tt", 10.0, "id_per_um", tmp_path) == pytest.approx(10e-6)


def test_at_overdrive(tmp_path):
    write_table(tmp_path)
    # vov 0 is vgs 0.5, halfway from 4 to 10 uA/um
    assert gmid.at_overdrive("nfet_01v8", 0.15, "tt", 0.0, "id_per_um", tmp_path) == pytest.approx(7e-6, rel=1e-9)
    assert gmid.at_overdrive("nfet_01v8", 0.15, "tt", 0.2, "gm_id", tmp_path) == pytest.approx(7.5, rel=1e-9)


@pytest.mark.parametrize("slow_scale, expected", [(0.5, "slow_cold"), (2.0, "tt")])
def test_worst_picks_lower_corner_either_way(tmp_path, slow_scale, expected):
    write_table(tmp_path, corner="tt")
    write_table(tmp_path, corner="slow_cold", ft_scale=slow_scale)
    value, corner = gmid.worst("nfet_01v8", 0.15, 10.0, "ft_ghz", folder=tmp_path)
    assert corner == expected
    assert value == pytest.approx(20.0 * min(1.0, slow_scale))


# errors

def test_unknown_device_corner_length_quantity(tmp_path):
    write_table(tmp_path)
    with pytest.raises(gmid.TableError, match="unknown device"):
        gmid.lookup("nfet_05v0", 0.15, "tt", 10.0, "ft_ghz", tmp_path)
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.lookup("nfet_01v8", 0.15, "ff", 10.0, "ft_ghz", tmp_path)
    with pytest.raises(gmid.TableError, match="no table at L=0.18"):
        gmid.lookup("nfet_01v8", 0.18, "tt", 10.0, "ft_ghz", tmp_path)
    with pytest.raises(gmid.TableError, match="unknown quantity"):
        gmid.lookup("nfet_01v8", 0.15, "tt", 10.0, "fmax", tmp_path)


def test_gm_id_outside_table(tmp_path):
    write_table(tmp_path)
    for gm_id in (4.0, 21.0):
        with pytest.raises(gmid.TableError, match="outside"):
            gmid.lookup("nfet_01v8", 0.15, "tt", gm_id, "ft_ghz", tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.lookup("nfet_01v8", 0.15, "tt", 10.0, "ft_ghz", tmp_path)


@pytest.mark.parametrize(
    "bad_row",
    [
        "0.15,0.5,abc,12,20,10,0.5,0.0",
        "0.15,0.5,7e-6,12,20,10,0.5",
        "0.15,0.5,7e-6,12,20,10,0.5,0.0,1",
        "0.15,0.5,nan,12,20,10,0.5,0.0",
    ],
)
def test_garbled_row(tmp_path, bad_row):
    path = write_table(tmp_path)
    path.write_text(path.read_text() + bad_row + "\n")
    with pytest.raises(gmid.TableError, match="row"):
        gmid.load("nfet_01v8", "tt", tmp_path)


def test_wrong_header(tmp_path):
    path = write_table(tmp_path)
    path.write_text(path.read_text().replace("gm_id,gm_gds", "gm_gds,gm_id"))
    with pytest.raises(gmid.TableError, match="header"):
        gmid.load("nfet_01v8", "tt", tmp_path)


def test_duplicate_vgs(tmp_path):
    write_table(tmp_path, rows=CURVE + [CURVE[2]])
    with pytest.raises(gmid.TableError, match="distinct vgs"):
        gmid.load("nfet_01v8", "tt", tmp_path)


# sweep helpers

def test_junctions_follow_finger_rule():
    assert sweep.junctions(5.0) == "ad=1.45 as=1.45 pd=10.58 ps=10.58"
    assert sweep.junctions(2.0, fingers=2) == "ad=0.29 as=0.58 pd=2.58 ps=5.16"


@pytest.mark.parametrize("direction", [1, -1])
def test_trip_point_and_gain(direction):
    vin = np.linspace(0.0, 1.8, 1801)[::direction]
    vout = np.clip(0.9 - 10.0 * (vin - 0.8), 0.0, 1.8)
    trip, gain = sweep.trip_point(vin, vout)
    assert trip == pytest.approx(8.9 / 11.0, abs=1e-6)
    assert gain == pytest.approx(10.0, rel=1e-6)


def test_inverter_copies_use_ngspice_multiplier():
    # the kit's mult alone leaves the device at one copy
    for line in sweep.inverter("dut", "lvt", 3, "a", "b", 4):
        assert " m=4 " in line + " "
    nmos, pmos = sweep.inverter("dut", "std", 2, "a", "b", 1)
    assert "W=1.0 " in nmos and "W=2.0 " in pmos


def test_trip_point_without_crossing_fails():
    vin = np.linspace(0.0, 1.8, 181)
    with pytest.raises(ValueError, match="crossing"):
        sweep.trip_point(vin, np.full_like(vin, 1.9))


def test_parse_measures():
    text = "tphl_std2           =  2.480000e-11 targ=  3.6e-10 trig=  3.3e-10\nnoise line = 3\ntplh_lvt3 = 3.75e-11\n"
    assert sweep.parse_measures(text) == {"tphl_std2": 2.48e-11, "tplh_lvt3": 3.75e-11}


# committed tables

@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_committed_tables_load(device, corner):
    path = gmid.table_path(device, corner)
    assert path.read_text().startswith("# generated by tables/sweep.py")
    tables = gmid.load(device, corner)
    assert all(len(table["vgs"]) == 65 for table in tables.values())
    assert path.stat().st_size < 100_000
