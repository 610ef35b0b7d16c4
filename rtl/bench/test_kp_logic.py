"""Self-checking cases of kp_logic with the link model in the loop."""

import csv
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from harness import (ADDRESSES, CHECKER_ENABLE, CODES, CONTROL, DWELL, ERRORS_EVEN, ERRORS_ODD, ERRORS_WORD, GUARD,
                     NO_EYE, NO_LOCK, OUTPUTS, OVERRIDE, REGISTERS, SETTLE, START_SETTLE, STATE_NAMES, STATUS,
                     TIME_OUT, TIMEOUT, TOP_TRIMS, TRAIN_CYCLES_HIGH, TRAIN_CYCLES_LOW, UI_PER_CYCLE, Bench,
                     codes_word, output_folder)
from model.link import Link, guard_for, read_table, time_order, uniform_table
from reference import expected_outcome, scans_from_record

CASES = Path(os.environ.get("KAIPRA_CASES", "tests/cases"))
DEFAULT_TIMEOUT_CYCLES = 65536


class Checks:
    def __init__(self, dut):
        self.dut = dut
        self.missed = []

    def expect(self, condition, message):
        if not condition:
            self.missed.append(message)
            self.dut._log.error(message)

    def equal(self, got, wanted, what):
        self.expect(got == wanted, f"{what}: got {got}, wanted {wanted}")

    def finish(self):
        assert not self.missed, "; ".join(self.missed)


async def overridden(bench):
    await bench.write(CODES, codes_word(7, 8, 8))
    await bench.write(CONTROL, OVERRIDE | CHECKER_ENABLE)


# reset

# Runs first, while every register of the simulation is still unknown.
@cocotb.test()
async def reset_unknown_outputs(dut):
    for name, value in (("rst_n", 0), ("data_even", 0), ("data_odd", 0), ("reg_address", 0),
                        ("reg_write_data", 0), ("reg_write", 0), ("reg_read", 0)):
        getattr(dut, name).value = value
    Clock(dut.clk, 4, unit="ns").start()
    await Timer(3, unit="ns")

    unknown = set()

    def look(when):
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
                dut._log.error(f"{name} is {getattr(dut, name).value} {when}")

    look("in reset")
    await Timer(20, unit="ns")
    look("in reset, after clock edges")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(12):
        await FallingEdge(dut.clk)
        look("after reset")
    (output_folder() / "reset.json").write_text(json.dumps({"unknown_outputs": len(unknown)}))
    assert not unknown, f"outputs unknown after reset: {sorted(unknown)}"


# register block

@cocotb.test()
async def register_reset_values(dut):
    checks = Checks(dut)
    bench = Bench(dut)
    await bench.start()
    guard = int(dut.GUARD_DEFAULT.value)
    start_settle = int(dut.START_SETTLE_DEFAULT.value)
    wanted = {address: 0 for address in range(ADDRESSES)}
    wanted.update({CODES: 0x887, TOP_TRIMS: 0x880, DWELL: 10, SETTLE: 2048, GUARD: guard, TIMEOUT: 4096,
                   START_SETTLE: start_settle})
    for address, value in wanted.items():
        checks.equal(await bench.read(address), value, f"register {address:#x} after reset")
    checks.equal((int(dut.bw_code.value), int(dut.trim_even.value), int(dut.trim_odd.value)), (7, 8, 8),
                 "codes after reset")
    checks.finish()


@cocotb.test()
async def register_access(dut):
    checks = Checks(dut)
    bench = Bench(dut, Link(uniform_table(0.0)))
    await bench.start()

    # read-write fields
    for address, written, wanted in ((DWELL, 0xFFFF, 0xF), (DWELL, 0x000C, 12), (SETTLE, 0xA5C3, 0xA5C3),
                                     (GUARD, 0xFFFF, 7), (GUARD, 0x0003, 3), (TIMEOUT, 0x5A3C, 0x5A3C),
                                     (START_SETTLE, 0xC35A, 0xC35A), (CONTROL, 0xFFFE, OVERRIDE | CHECKER_ENABLE),
                                     (CONTROL, 0, 0)):
        await bench.write(address, written)
        checks.equal(await bench.read(address), wanted, f"register {address:#x} after writing {written:#06x}")

    # Unused addresses read zero, and a write to one reaches no register, so 0x10 does not alias CONTROL.
    before = {address: await bench.read(address) for address in REGISTERS}
    for address in range(ADDRESSES):
        if address not in REGISTERS:
            await bench.write(address, 0xFFFF)
            checks.equal(await bench.read(address), 0, f"unused address {address:#x} after a write")
    for address in REGISTERS:
        checks.equal(await bench.read(address), before[address],
                     f"register {address:#x} after writes to the unused addresses")

    # CODES reads the codes in use, which follow it only under override
    await bench.write(CODES, 0xF3A5)
    checks.equal(await bench.read(CODES), 0x887, "CODES without override")
    await bench.write(CONTROL, OVERRIDE)
    checks.equal(await bench.read(CODES), 0x3A5, "CODES under override")
    checks.equal((int(dut.bw_code.value), int(dut.trim_even.value), int(dut.trim_odd.value)), (5, 10, 3),
                 "codes out under override")
    await bench.write(CONTROL, 0)
    checks.equal(int(dut.bw_code.value), 7, "bw_code after override is cleared")

    # read-only registers
    for address in (STATUS, TOP_TRIMS, TRAIN_CYCLES_LOW, TRAIN_CYCLES_HIGH):
        before = await bench.read(address)
        await bench.write(address, 0xFFFF)
        checks.equal(await bench.read(address), before, f"read-only register {address:#x} after a write")
    checks.finish()


# deserialiser and checkers

@cocotb.test()
async def deserialiser_order(dut):
    checks = Checks(dut)
    link = Link(uniform_table(0.0), record=True)
    bench = Bench(dut, link)
    bench.words = []
    await bench.start()
    await bench.cycles(200)

    # The word made valid at cycle m holds the bits driven at cycles m - 5 to m - 2, earliest in word[0].
    valid = [index for index, (flag, _) in enumerate(bench.words) if flag]
    checks.expect(len(valid) >= 40, f"only {len(valid)} words in 200 cycles")
    checks.expect(all(later - earlier == 4 for earlier, later in zip(valid, valid[1:])),
                  "word_valid is not high exactly one cycle in four")
    for index in valid[1:]:
        sent = []
        for cycle in range(index - 5, index - 1):
            sent += time_order(*link.sent[cycle])
        word = bench.words[index][1]
        checks.equal([word >> bit & 1 for bit in range(32)], sent, f"word at cycle {index}")
        held = {value for _, value in bench.words[index:index + 4]}
        checks.equal(len(held), 1, f"word changes while held after cycle {index}")
    checks.finish()


@cocotb.test()
async def checker_counts_errors(dut):
    checks = Checks(dut)
    bench = Bench(dut, Link(uniform_table(0.0)))
    await bench.start()
    await overridden(bench)
    await bench.cycles(10)

    # flips (even mask, odd mask) at cycles from now
    flips = {10: (0b0010, 0), 20: (0, 0b1001), 25: (0b1111, 0), 40: (0b0100, 0b0100), 41: (0, 0)}
    for offset, masks in flips.items():
        bench.injections[bench.cycle + offset] = masks
    await bench.cycles(60)
    even = sum(bin(mask).count("1") for mask, _ in flips.values())
    odd = sum(bin(mask).count("1") for _, mask in flips.values())
    checks.equal(await bench.read(ERRORS_EVEN), even, "ERRORS_EVEN")
    checks.equal(await bench.read(ERRORS_ODD), odd, "ERRORS_ODD")
    checks.equal(await bench.read(ERRORS_WORD), even + odd, "ERRORS_WORD")

    # no counting while the checkers are disabled
    await bench.write(CONTROL, OVERRIDE)
    bench.injections[bench.cycle + 10] = (0b1000, 0b0001)
    await bench.cycles(30)
    checks.equal(await bench.read(ERRORS_EVEN), even, "ERRORS_EVEN with the checkers disabled")

    # a write clears a count
    await bench.write(ERRORS_EVEN, 0)
    checks.equal(await bench.read(ERRORS_EVEN), 0, "ERRORS_EVEN after a write")
    checks.equal(await bench.read(ERRORS_ODD), odd, "ERRORS_ODD after ERRORS_EVEN was written")
    checks.finish()


@cocotb.test()
async def checker_saturates(dut):
    checks = Checks(dut)
    bench = Bench(dut, Link(uniform_table(0.0), stream="random"))
    await bench.start()
    await overridden(bench)

    # Random bits mismatch half the time, so even the bank counters pass 65,535 within 33,000 cycles.
    await bench.cycles(36000)
    for address in (ERRORS_EVEN, ERRORS_ODD, ERRORS_WORD):
        checks.equal(await bench.read(address), 0xFFFF, f"register {address:#x} on random data")
    checks.finish()


@cocotb.test()
async def odd_bank_late(dut):
    checks = Checks(dut)
    bench = Bench(dut, Link(uniform_table(0.0), odd_late=True))
    await bench.start()
    await overridden(bench)
    await bench.cycles(300)
    checks.equal(await bench.read(ERRORS_EVEN), 0, "ERRORS_EVEN with the odd bank late")
    checks.equal(await bench.read(ERRORS_ODD), 0, "ERRORS_ODD with the odd bank late")
    word = await bench.read(ERRORS_WORD)
    checks.expect(word > 300, f"ERRORS_WORD is {word} with the odd bank a cycle late")
    checks.finish()


# training

async def train(dut, table, registers=None, limit=400_000, **link_options):
    link = Link(table, record=True, **link_options)
    bench = Bench(dut, link)
    bench.trace = []
    await bench.start()
    result = await train_again(bench, link, registers, limit)
    return bench, link, result


async def train_again(bench, link, registers=None, limit=400_000):
    """Writes the registers given and starts training, with the link's record and the trace kept from now on."""
    link.record.clear()
    bench.trace.clear()
    for address, value in (registers or {}).items():
        await bench.write(address, value)
    counted = await bench.train(limit)
    result = await bench.results()
    result["counted"] = counted
    bench.dut._log.info(f"training ended: {result}")
    return result


def check_count(checks, result, when=""):
    # start is registered, so training begins one cycle after the write that the bench counts from
    checks.equal(result["train_cycles"], result["counted"] - 1, f"TRAIN_CYCLES against the bench's count{when}")
    checks.equal(result["overflow"], 0, f"cycle-count overflow{when}")


def check_reference(checks, link, result, guard):
    try:
        wanted = expected_outcome(scans_from_record(link.record), guard)
    except ValueError as error:
        checks.expect(False, f"scan sequence: {error}")
        return None
    got = (result["done"], result["fail_cause"], result["code"], result["trim_even"], result["trim_odd"],
           result["top_trim_even"], result["top_trim_odd"])
    checks.equal(got, (int(wanted.done), wanted.fail_cause, wanted.code, wanted.trim_even, wanted.trim_odd,
                       wanted.top_trim_even, wanted.top_trim_odd),
                 "(done, cause, code, trims, top trims) against the errors injected")
    return wanted


@cocotb.test()
async def training_typical(dut):
    checks = Checks(dut)
    table = read_table(os.environ["KAIPRA_TYPICAL"])
    _, link, result = await train(dut, table)
    check_count(checks, result)
    checks.equal(result["done"], 1, "done")
    check_reference(checks, link, result, int(dut.GUARD_DEFAULT.value))
    checks.expect(result["counted"] * UI_PER_CYCLE <= 1_000_000, f"training took {result['counted'] * 8} UI")
    checks.finish()


@cocotb.test()
async def training_dwell_12(dut):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_wide.json")
    _, link, result = await train(dut, table, {DWELL: 12, GUARD: 2})
    check_count(checks, result)
    checks.equal(result["done"], 1, "done")
    check_reference(checks, link, result, 2)
    ui = result["train_cycles"] * UI_PER_CYCLE
    checks.expect(ui > 1_000_000, f"TRAIN_CYCLES gives {ui} UI at DWELL 12, not above 1,000,000")
    checks.finish()


@cocotb.test()
async def training_narrowing_eye(dut):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_narrowing.json")

    # GUARD from the eye's openings, for 2^10 bits and the bit checked while seeding
    guard = guard_for(table, 2 ** 10 + 1)
    _, link, result = await train(dut, table, {GUARD: guard})
    check_count(checks, result)
    checks.equal(result["done"], 1, "done")
    check_reference(checks, link, result, guard)
    opening = float(table.opening_ui[result["code"]])
    checks.expect(opening >= 0.40, f"kept code {result['code']} has {opening} UI (GUARD {guard})")
    checks.finish()


async def low_trims_fail(dut, settle_cycles):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_low_trims_fail.json")
    _, link, result = await train(dut, table, {GUARD: 2}, settle_cycles=settle_cycles)
    check_count(checks, result)
    checks.equal(result["done"], 1, "done")
    wanted = check_reference(checks, link, result, 2)
    if wanted is not None:
        scans = scans_from_record(link.record)
        checks.equal(sum(scans[0].clean_even), 11, "clean trim codes at the top code, even bank")
        checks.equal(wanted.scanned_codes, [7, 6, 5, 4, 3, 2, 5], "codes scanned")
    checks.equal((result["top_trim_even"], result["top_trim_odd"]), (10, 10), "TOP_TRIMS")
    checks.equal((result["code"], result["trim_even"], result["trim_odd"]), (5, 8, 8), "codes kept")
    return checks, link


@cocotb.test()
async def training_low_trims_fail(dut):
    checks, _ = await low_trims_fail(dut, 0)
    checks.finish()


@cocotb.test()
async def training_settle_penalty(dut):
    checks, link = await low_trims_fail(dut, 900)
    outside = sum(entry.flips_even + entry.flips_odd for entry in link.record if entry.tag not in (4, 5))
    checks.expect(outside > 1000, f"only {outside} bits flipped outside the scans, so the penalty never acted")
    checks.finish()


@cocotb.test()
async def training_centre_outside(dut):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_shifted_centre.json")
    _, link, result = await train(dut, table, {GUARD: 2})
    check_count(checks, result)
    checks.equal(result["done"], 1, "done")
    wanted = check_reference(checks, link, result, 2)
    if wanted is not None:
        checks.equal(wanted.scanned_codes, [7, 6, 5, 4, 3, 2, 5], "codes scanned")
    checks.equal(result["code"], 5, "code kept when code 2's eye lies outside the trim window")
    checks.finish()


async def training_fails(dut, table, cause, steps, registers=None, **link_options):
    checks = Checks(dut)
    timeout_cycles = 16 * (registers or {}).get(TIMEOUT, DEFAULT_TIMEOUT_CYCLES // 16)
    _, link, result = await train(dut, table, registers, **link_options)
    check_count(checks, result)
    checks.equal((result["done"], result["fail"], result["fail_cause"]), (0, 1, cause), "(done, fail, cause)")
    checks.equal((result["code"], result["trim_even"], result["trim_odd"]), (7, 8, 8), "codes after a failure")
    checks.expect(result["counted"] <= steps * timeout_cycles,
                  f"failure took {result['counted']} cycles, more than {steps} steps of {timeout_cycles}")
    return checks, result


@cocotb.test()
async def training_no_eye(dut):
    checks, _ = await training_fails(dut, read_table(CASES / "synthetic_no_eye.json"), NO_EYE, 3)
    checks.finish()


@cocotb.test()
async def training_no_lock(dut):
    checks, _ = await training_fails(dut, read_table(CASES / "synthetic_wide.json"), NO_LOCK, 2, stream="random")
    checks.finish()


@cocotb.test()
async def training_time_out(dut):
    # 2,048 cycles: a settle of 1,024 and the lock fit, a scan of 4,176 cycles does not
    checks, result = await training_fails(dut, read_table(CASES / "synthetic_wide.json"), TIME_OUT, 3,
                                          {TIMEOUT: 128, SETTLE: 1024, START_SETTLE: 1024})
    checks.expect(result["counted"] > 2048, f"time-out after only {result['counted']} cycles")
    checks.finish()


@cocotb.test()
async def training_start_settle(dut):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_wide.json")
    start_settle, settle = 3000, 1000
    bench, link, result = await train(dut, table, {START_SETTLE: start_settle, SETTLE: settle})
    check_count(checks, result)
    checks.equal(result["done"], 1, "done")
    wanted = check_reference(checks, link, result, int(dut.GUARD_DEFAULT.value))

    # cycles spent in each settle, from the trace of state changes
    entries = [(cycle, state) for cycle, *_, state in bench.trace]
    entries = [entry for entry, previous in zip(entries, [(None, None)] + entries) if entry[1] != previous[1]]
    settles = [later[0] - entry[0] for entry, later in zip(entries, entries[1:]) if entry[1] == 1]
    lock = next(cycle for cycle, state in entries if state == 2)
    checks.equal(lock - bench.training_start, start_settle + 1, "cycles from the start write to the lock")
    if settles:
        checks.equal(settles[0], start_settle, "first settle")
        checks.equal(set(settles[1:]), {settle}, "later settles")
    if wanted is not None:
        checks.equal(len(settles), len(wanted.scanned_codes), "settles against scans")
    checks.finish()


# restarts

def check_outcome(checks, result, done, cause, when):
    checks.equal((result["done"], result["fail"], result["fail_cause"]), (done, int(not done), cause),
                 f"(done, fail, cause){when}")


@cocotb.test()
async def training_restart_after_time_out(dut):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_wide.json")
    guard = int(dut.GUARD_DEFAULT.value)

    # times out in the first scan, as in training_time_out
    bench, link, result = await train(dut, table, {TIMEOUT: 128, SETTLE: 1024, START_SETTLE: 1024})
    check_count(checks, result, " after the time-out")
    check_outcome(checks, result, 0, TIME_OUT, " after the time-out")
    checks.equal((result["code"], result["trim_even"], result["trim_odd"]), (7, 8, 8), "codes after the time-out")
    checks.expect(result["counted"] > 2048, f"time-out after only {result['counted']} cycles")

    result = await train_again(bench, link, {TIMEOUT: DEFAULT_TIMEOUT_CYCLES // 16})
    check_count(checks, result, " on the start after the time-out")
    check_outcome(checks, result, 1, 0, " on the start after the time-out")
    check_reference(checks, link, result, guard)
    checks.finish()


@cocotb.test()
async def training_twice(dut):
    checks = Checks(dut)
    table = read_table(CASES / "synthetic_wide.json")
    guard = int(dut.GUARD_DEFAULT.value)

    bench, link, first = await train(dut, table)
    check_count(checks, first, " of the first training")
    check_outcome(checks, first, 1, 0, " of the first training")
    check_reference(checks, link, first, guard)

    second = await train_again(bench, link)
    check_count(checks, second, " of the second training")
    check_outcome(checks, second, 1, 0, " of the second training")
    check_reference(checks, link, second, guard)
    checks.finish()


# model bench

@cocotb.test()
async def model_training(dut):
    checks = Checks(dut)
    table = read_table(os.environ["KAIPRA_TABLE"])
    bench, link, result = await train(dut, table, limit=2_000_000)
    check_count(checks, result)
    if result["done"]:
        check_reference(checks, link, result, int(dut.GUARD_DEFAULT.value))
    figures = {
        "train_done": result["done"],
        "train_fail_cause": result["fail_cause"],
        "trained_code": result["code"],
        "trained_trim_even": result["trim_even"],
        "trained_trim_odd": result["trim_odd"],
        "top_trim_even": result["top_trim_even"],
        "top_trim_odd": result["top_trim_odd"],
        "train_cycles": result["train_cycles"],
        "train_ui": result["counted"] * UI_PER_CYCLE,
        "agrees": int(not checks.missed),
    }
    (output_folder() / "model_training.json").write_text(json.dumps(figures))
    if os.environ.get("KAIPRA_TRACE"):
        write_trace(Path(os.environ["KAIPRA_TRACE"]), bench)
    checks.finish()


def write_trace(path, bench):
    start = bench.training_start
    stop = start + bench.training_cycles
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "bw_code", "trim_even", "trim_odd", "state"])
        rows = [row for row in bench.trace if row[0] <= start][-1:] + [row for row in bench.trace if row[0] > start]
        for cycle, code, trim_even, trim_odd, state in rows:
            if cycle <= stop:
                writer.writerow([max(cycle, start) - start, code, trim_even, trim_odd, STATE_NAMES.get(state, state)])
