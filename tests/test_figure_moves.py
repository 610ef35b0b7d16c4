import math

import pytest

from kaipra import figure_moves


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},schematic\n" for line in lines))
    return path


def test_moves_against_their_tolerances(tmp_path):
    before = write(tmp_path / "before.csv", ["bandwidth,slow,1.40,GHz", "trim_tracking,slow,24.8,ps",
                                             "prbs_errors,tt,0,", "energy_stretch,tt,5.07,pJ/bit"])
    after = write(tmp_path / "after.csv", ["bandwidth,slow,1.42,GHz", "trim_tracking,slow,25.1,ps",
                                           "prbs_errors,tt,0,", "energy_stretch,tt,5.10,pJ/bit"])
    lines = {(row, where): (change, within) for row, where, _, _, _, change, within in
             figure_moves.compare(figure_moves.read_values(before), figure_moves.read_values(after))}
    # 0.02 GHz on 1.40 GHz is 1.4%, over the 1% a bandwidth may move
    assert lines[("bandwidth", "slow")][1] is False
    assert lines[("trim_tracking", "slow")] == (pytest.approx(0.3), False)
    assert lines[("prbs_errors", "tt")] == (0, True)
    assert lines[("energy_stretch", "tt")][1] is None


@pytest.mark.parametrize("before, after, within", [(1.40, 1.4139, True), (1.4139, 1.40, True), (1.40, 1.4141, False),
                                                   (1.415, 1.40, False)])
def test_relative_tolerance_both_ways(before, after, within):
    assert figure_moves.move("bandwidth", before, after)[1] is within


def test_transimpedance_in_db_moves_by_a_linear_percent():
    limit = 20 * math.log10(1.01)
    assert figure_moves.move("transimpedance", 71.757, 71.757 + 0.99 * limit)[1] is True
    assert figure_moves.move("transimpedance", 71.757, 71.757 - 1.01 * limit)[1] is False


def test_a_figure_only_in_one_run_is_not_within(tmp_path):
    before = write(tmp_path / "before.csv", ["lane_distortion,tt,,UI"])
    after = write(tmp_path / "after.csv", ["lane_distortion,tt,0.06,UI"])
    [line] = figure_moves.compare(figure_moves.read_values(before), figure_moves.read_values(after))
    assert line[3] is None and line[4] == 0.06 and line[6] is None


@pytest.mark.parametrize("text", ["row,where,value\nbandwidth,slow,1.4\n", "row,where,value,unit\nbandwidth,slow,fast,GHz\n",
                                  "row,where,value,unit\n,slow,1.5,GHz\n", "row,where,value,unit\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        figure_moves.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        figure_moves.main([str(tmp_path / "none.csv"), str(tmp_path / "none.csv")])


def test_several_figures_at_one_place_pair_in_order(tmp_path):
    before = write(tmp_path / "before.csv", ["slicer_offset,tt sample 2,12.1875,mV", "slicer_offset,tt sample 2,9.1875,mV"])
    after = write(tmp_path / "after.csv", ["slicer_offset,tt sample 2,12.1875,mV", "slicer_offset,tt sample 2,9.5,mV"])
    lines = figure_moves.compare(figure_moves.read_values(before), figure_moves.read_values(after))
    assert [(line[1], line[5]) for line in lines] == [("tt sample 2", 0), ("tt sample 2 (2)", pytest.approx(0.3125))]
