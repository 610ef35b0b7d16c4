import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaipra.prbs import is_prbs7
from model.link import (CODES, TRIMS, ErrorInjector, Link, TableError, Transmitter, guard_for, read_table,
                        table_from_json, time_order, uniform_table, write_table)

CASES = Path(__file__).parent / "cases"


def flipped_fraction(ber, cycles=4000):
    injector = ErrorInjector(uniform_table(ber), seed=3)
    flips = 0
    for _ in range(cycles):
        _, _, flip_even, flip_odd = injector.corrupt(5, 3, 12, 0, 0)
        flips += flip_even.bit_count() + flip_odd.bit_count()
    return flips / (8 * cycles)


def test_error_rate_known_answers():
    assert flipped_fraction(0.0) == 0
    assert flipped_fraction(1.0) == 1
    assert 0.24 < flipped_fraction(0.25) < 0.26


def test_each_bank_reads_its_own_rate_at_its_own_trim():
    table = uniform_table(0.0).to_json()
    table["codes"]["3"]["ber_even"][5] = 1.0
    table["codes"]["3"]["ber_odd"][9] = 1.0
    injector = ErrorInjector(table_from_json(table))
    assert injector.corrupt(3, 5, 5, 0b0000, 0b1111)[:2] == (0b1111, 0b1111)
    assert injector.corrupt(3, 9, 9, 0b0000, 0b1111)[:2] == (0b0000, 0b0000)
    assert injector.corrupt(4, 5, 9, 0b0101, 0b0101)[:2] == (0b0101, 0b0101)


def test_settle_penalty_follows_each_code_change():
    injector = ErrorInjector(uniform_table(0.0), settle_cycles=50)
    flips = [sum(injector.corrupt(code, 8, 8, 0, 0)[2:]) for code in [7] * 100 + [6] * 100]
    assert sum(flips[:50]) > 0 and sum(flips[50:100]) == 0
    assert sum(flips[100:150]) > 0 and sum(flips[150:]) == 0


def test_transmitter_sends_prbs7_in_time_order():
    transmitter = Transmitter()
    bits = []
    for _ in range(40):
        bits += time_order(*transmitter.next_cycle())
    assert is_prbs7(bits)
    # each bank alone is PRBS7 too
    assert is_prbs7(bits[0::2]) and is_prbs7(bits[1::2])


def test_random_stream_is_not_prbs7():
    transmitter = Transmitter("random", seed=1)
    bits = []
    for _ in range(40):
        bits += time_order(*transmitter.next_cycle())
    assert not is_prbs7(bits)


def test_link_delays_codes_and_the_odd_bank():
    table = uniform_table(0.0).to_json()
    table["codes"]["2"]["ber_even"] = [1.0] * TRIMS
    link = Link(table_from_json(table), latency=2, record=True)
    for code in (7, 2, 2, 2, 7, 7):
        link.cycle(code, 8, 8)
    assert [entry.code for entry in link.record] == [7, 7, 7, 2, 2, 2]
    assert [entry.flips_even for entry in link.record] == [0, 0, 0, 4, 4, 4]

    late = Link(uniform_table(0.0), odd_late=True, record=True)
    odd = [late.cycle(7, 8, 8)[1] for _ in range(5)]
    assert odd[1:] == [sent[1] for sent in late.sent[:4]] and odd[0] == 0


def test_guard_covers_the_narrowing_eye():
    table = read_table(CASES / "synthetic_narrowing.json")
    assert guard_for(table, 1025) == 4
    assert guard_for(uniform_table(0.0, opening_ui=0.5), 1025) == 0


@pytest.mark.parametrize("change, message", [
    (lambda data: data["codes"].pop("7"), "not 0 to 7"),
    (lambda data: data["codes"]["4"]["ber_odd"].__setitem__(3, 1.5), "not a probability"),
    (lambda data: data["codes"]["4"]["ber_even"].__setitem__(0, -0.1), "not a probability"),
    (lambda data: data["codes"]["0"]["ber_even"].pop(), "16 values"),
    (lambda data: data["codes"]["6"]["ber_even"].__setitem__(2, "0.1"), "finite number"),
    (lambda data: data["codes"]["6"].pop("opening_ui"), "opening_ui"),
    (lambda data: data.pop("codes"), "no 'codes'"),
])
def test_wrong_table_fails(tmp_path, change, message):
    data = uniform_table(1e-3, opening_ui=0.5).to_json()
    change(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TableError, match=message):
        read_table(path)


def test_infinite_rate_fails(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps(uniform_table(0.0).to_json()).replace("0.0", "NaN", 1))
    with pytest.raises(TableError, match="finite"):
        read_table(path)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_table(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"codes": {"0": ')
    with pytest.raises(TableError, match="not JSON"):
        read_table(garbled)


def test_table_round_trip(tmp_path):
    table = read_table(CASES / "synthetic_shifted_centre.json")
    write_table(tmp_path / "copy.json", table)
    copy = read_table(tmp_path / "copy.json")
    assert np.array_equal(copy.ber_even, table.ber_even) and np.array_equal(copy.opening_ui, table.opening_ui)
    assert copy.ber_even.shape == (CODES, TRIMS)


def test_committed_synthetic_tables_match_their_generator(tmp_path):
    committed = {path.name: path.read_text() for path in CASES.glob("synthetic_*.json")}
    assert len(committed) == 5
    subprocess.run([sys.executable, str(CASES / "make_synthetic_tables.py"), "--folder", str(tmp_path),
                    "--stand-in", str(tmp_path / "t.json")], check=True)
    made = {path.name: path.read_text() for path in tmp_path.glob("synthetic_*.json")}
    assert made == committed
    assert read_table(tmp_path / "t.json").corner == "tt"
