"""Bit errors of the lane for the logic bench, from the model's error rate at every code and trim code."""

import json
import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaipra.prbs import PERIOD, prbs7

CODES = 8
TRIMS = 16
LANES = 4

# named seeds of the bench
ERROR_SEED = 20261
STREAM_SEED = 7


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class BerTable:
    corner: str
    generator: str
    ber_even: np.ndarray
    ber_odd: np.ndarray
    opening_ui: np.ndarray

    def to_json(self):
        return {
            "corner": self.corner,
            "generator": self.generator,
            "codes": {str(code): {"ber_even": [float(x) for x in self.ber_even[code]],
                                  "ber_odd": [float(x) for x in self.ber_odd[code]],
                                  "opening_ui": float(self.opening_ui[code])} for code in range(CODES)},
        }


def table_from_json(data, source="the table"):
    """A BerTable from the decoded JSON, checked: eight codes, 16 finite probabilities a bank, an opening each."""
    if not isinstance(data, dict) or not isinstance(data.get("codes"), dict):
        raise TableError(f"{source}: no 'codes' object")
    codes = data["codes"]
    wanted = {str(code) for code in range(CODES)}
    if set(codes) != wanted:
        raise TableError(f"{source}: codes are {sorted(codes)}, not 0 to 7")
    even, odd, opening = np.zeros((CODES, TRIMS)), np.zeros((CODES, TRIMS)), np.zeros(CODES)
    for code in range(CODES):
        entry = codes[str(code)]
        if not isinstance(entry, dict):
            raise TableError(f"{source}: code {code} is not an object")
        for name, target in (("ber_even", even), ("ber_odd", odd)):
            values = entry.get(name)
            if not isinstance(values, list) or len(values) != TRIMS:
                raise TableError(f"{source}: code {code} needs {TRIMS} values of {name}")
            for trim, value in enumerate(values):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise TableError(f"{source}: code {code} {name}[{trim}] is {value!r}, not a finite number")
                if not 0 <= value <= 1:
                    raise TableError(f"{source}: code {code} {name}[{trim}] = {value} is not a probability")
                target[code, trim] = value
        value = entry.get("opening_ui")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{source}: code {code} opening_ui is {value!r}, not a finite number")
        opening[code] = value
    return BerTable(str(data.get("corner", "")), str(data.get("generator", "")), even, odd, opening)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"error-rate table {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"error-rate table {path} is not JSON: {error}") from None
    return table_from_json(data, str(path))


def write_table(path, table):
    Path(path).write_text(json.dumps(table.to_json(), indent=1) + "\n")


def uniform_table(ber, opening_ui=0.0, corner="none", generator="uniform_table"):
    """Every code and trim code of both banks at one error rate."""
    even = np.full((CODES, TRIMS), float(ber))
    return table_from_json(BerTable(corner, generator, even, even.copy(), np.full(CODES, opening_ui)).to_json())


def clean_probability(table, code, bits):
    """Chance that a scan at this code reads all 16 trim codes clean on both banks, bits a bank per trim code."""
    ber = np.concatenate([table.ber_even[code], table.ber_odd[code]])
    return float(np.exp(bits * np.sum(np.log1p(-np.minimum(ber, 1 - 1e-300)))))


def guard_for(table, bits, opening_ui=0.40, unlikely=1e-6):
    """Smallest GUARD for which the kept code holds opening_ui whatever code the scan stops at.

    A code whose scan reads clean with a chance under unlikely is taken never to pass.
    """
    good = [code for code in range(CODES) if all(table.opening_ui[above] >= opening_ui for above in range(code, CODES))]
    if not good:
        raise ValueError(f"the top code has less than {opening_ui} UI, so no guard helps")
    passing = [code for code in range(CODES) if clean_probability(table, code, bits) >= unlikely]
    lowest_pass = min(passing) if passing else CODES - 1
    return max(0, min(good) - lowest_pass)


class Transmitter:
    """Bits sent, eight a cycle in time order b0 to b7, with b0 b2 b4 b6 to the even bank and b1 b3 b5 b7 to the odd."""

    def __init__(self, stream="prbs7", seed=STREAM_SEED):
        if stream not in ("prbs7", "random"):
            raise ValueError(f"stream is prbs7 or random, not {stream}")
        self.stream = stream
        self.rng = np.random.default_rng(seed)
        self.position = 0
        if stream == "prbs7":
            # 8 x 127 bits make a whole number of cycles
            self.pattern = [split_banks(bits) for bits in np.reshape(prbs7(8 * PERIOD), (PERIOD, 8)).tolist()]
        self.block = []

    def next_cycle(self):
        if self.stream == "prbs7":
            banks = self.pattern[self.position % PERIOD]
        else:
            if not self.block:
                self.block = [split_banks(bits) for bits in self.rng.integers(0, 2, (1024, 8)).tolist()]
            banks = self.block.pop()
        self.position += 1
        return banks


def split_banks(bits):
    even = sum(bits[2 * lane] << lane for lane in range(LANES))
    odd = sum(bits[2 * lane + 1] << lane for lane in range(LANES))
    return even, odd


def time_order(even, odd):
    bits = []
    for lane in range(LANES):
        bits += [(even >> lane) & 1, (odd >> lane) & 1]
    return bits


class ErrorInjector:
    """Flips each bank's bits with the table's error rate at the codes given, drawing from a seeded generator.

    For settle_cycles cycles after every bw_code change (and after the first cycle) every bit flips with a
    chance of one half, as while the offset loop settles.
    """

    def __init__(self, table, seed=ERROR_SEED, settle_cycles=0):
        self.even = table.ber_even.tolist()
        self.odd = table.ber_odd.tolist()
        self.rng = np.random.default_rng(seed)
        self.settle_cycles = settle_cycles
        self.code = None
        self.since_change = 0
        self.uniform = []
        self.used = 0

    def corrupt(self, code, trim_even, trim_odd, even, odd):
        """The four bits of each bank after errors, and the flip masks."""
        if code != self.code:
            self.code, self.since_change = code, 0
        if self.since_change < self.settle_cycles:
            p_even = p_odd = 0.5
        else:
            p_even, p_odd = self.even[code][trim_even], self.odd[code][trim_odd]
        self.since_change += 1

        # Eight draws every cycle, so the flips at one code do not depend on the rates of another.
        if self.used + 8 > len(self.uniform):
            self.uniform, self.used = self.rng.random(8 * 4096).tolist(), 0
        draws = self.uniform[self.used:self.used + 8]
        self.used += 8
        flip_even = flip_odd = 0
        if p_even > 0:
            flip_even = sum(1 << lane for lane in range(LANES) if draws[lane] < p_even)
        if p_odd > 0:
            flip_odd = sum(1 << lane for lane in range(LANES) if draws[LANES + lane] < p_odd)
        return even ^ flip_even, odd ^ flip_odd, flip_even, flip_odd


@dataclass
class Record:
    code: int
    trim_even: int
    trim_odd: int
    tag: object
    flips_even: int
    flips_odd: int


class Link:
    """The lane seen from the logic: sent bits, the codes' delay to the demultiplexer outputs, and bit errors.

    Bits returned by cycle() were sampled with the codes given latency calls earlier. With odd_late the odd
    bank arrives one cycle after the even bank, as with a demultiplexer retimed on the wrong phase.
    """

    def __init__(self, table, seed=ERROR_SEED, stream="prbs7", stream_seed=STREAM_SEED, latency=2,
                 settle_cycles=0, odd_late=False, record=False):
        self.transmitter = Transmitter(stream, stream_seed)
        self.injector = ErrorInjector(table, seed, settle_cycles)
        self.latency = latency
        self.codes = deque()
        self.odd_late = odd_late
        self.previous_odd = 0
        self.record = [] if record else None
        self.sent = []

    def cycle(self, bw_code, trim_even, trim_odd, tag=None):
        self.codes.append((bw_code, trim_even, trim_odd, tag))
        while len(self.codes) > self.latency + 1:
            self.codes.popleft()
        code, trim_e, trim_o, used_tag = self.codes[0]
        even, odd = self.transmitter.next_cycle()
        even_sent, odd_sent = even, odd
        even, odd, flip_even, flip_odd = self.injector.corrupt(code, trim_e, trim_o, even, odd)
        if self.record is not None:
            self.sent.append((even_sent, odd_sent))
            self.record.append(Record(code, trim_e, trim_o, used_tag, flip_even.bit_count(), flip_odd.bit_count()))
        if self.odd_late:
            odd, self.previous_odd = self.previous_odd, odd
        return even, odd
