"""Clock, reset, register bus and the link model around kp_logic, all driven from one loop on the falling edge."""

import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer

CONTROL, STATUS, CODES, TOP_TRIMS, DWELL, SETTLE, GUARD, TIMEOUT = range(8)
ERRORS_EVEN, ERRORS_ODD, ERRORS_WORD, TRAIN_CYCLES_LOW, TRAIN_CYCLES_HIGH = range(8, 13)
START_SETTLE = 0x13
REGISTERS = (*range(13), START_SETTLE)
ADDRESSES = 32

START, OVERRIDE, CHECKER_ENABLE = 1, 2, 4
NO_LOCK, NO_EYE, TIME_OUT = 1, 2, 3

OUTPUTS = ["reg_read_data", "word", "word_valid", "bw_code", "trim_even", "trim_odd"]
STATE_NAMES = {0: "idle", 1: "settle", 2: "lock_blank", 3: "lock_check", 4: "scan_blank", 5: "scan_dwell", 6: "decide"}
UI_PER_CYCLE = 8


def codes_word(bw_code, trim_even, trim_odd):
    return bw_code | trim_even << 4 | trim_odd << 8


def output_folder():
    folder = Path(os.environ.get("KAIPRA_OUTPUT", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class Bench:
    """Every input of the logic is written, and every output read, on the falling edge of clk.

    A bus access driven at one falling edge is sampled at the next rising edge. The bench counts training
    cycles from the rising edge that samples the start write to the one after which busy has fallen.
    """

    def __init__(self, dut, link=None):
        self.dut = dut
        self.link = link
        self.cycle = 0
        self.requests = deque()
        self.active = None
        self.injections = {}
        self.words = None
        self.trace = None
        self.training_start = None
        self.training_cycles = None
        self.finished = Event()
        self.state = dut.training.state
        self.busy = dut.training.busy

    async def start(self):
        dut = self.dut
        for name, value in (("rst_n", 0), ("data_even", 0), ("data_odd", 0), ("reg_address", 0),
                            ("reg_write_data", 0), ("reg_write", 0), ("reg_read", 0)):
            getattr(dut, name).value = value
        Clock(dut.clk, 4, unit="ns").start()
        await Timer(10, unit="ns")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.loop())
        for _ in range(4):
            await FallingEdge(dut.clk)

    async def loop(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            self.cycle += 1
            code, trim_even, trim_odd = int(dut.bw_code.value), int(dut.trim_even.value), int(dut.trim_odd.value)
            state = int(self.state.value)
            self.bus()
            self.watch(code, trim_even, trim_odd, state)
            if self.link is not None:
                even, odd = self.link.cycle(code, trim_even, trim_odd, state)
            else:
                even, odd = 0, 0
            if self.cycle in self.injections:
                flip_even, flip_odd = self.injections.pop(self.cycle)
                even, odd = even ^ flip_even, odd ^ flip_odd
            dut.data_even.value = even
            dut.data_odd.value = odd

    def bus(self):
        dut = self.dut
        if self.active is not None:
            kind, address, value, done = self.active
            if kind == "read":
                done.value = int(dut.reg_read_data.value)
                dut.reg_read.value = 0
            else:
                dut.reg_write.value = 0
                if address == CONTROL and value & START:
                    self.training_start = self.cycle
                    self.training_cycles = None
                    self.finished.clear()
            done.set()
            self.active = None
        if self.requests:
            self.active = self.requests.popleft()
            kind, address, value, _ = self.active
            dut.reg_address.value = address
            if kind == "read":
                dut.reg_read.value = 1
            else:
                dut.reg_write_data.value = value
                dut.reg_write.value = 1

    def watch(self, code, trim_even, trim_odd, state):
        if self.training_start is not None and self.training_cycles is None and self.cycle > self.training_start:
            if not int(self.busy.value):
                self.training_cycles = self.cycle - self.training_start
                self.finished.set()
        if self.trace is not None:
            row = (code, trim_even, trim_odd, state)
            if not self.trace or self.trace[-1][1:] != row:
                self.trace.append((self.cycle, *row))
        if self.words is not None:
            self.words.append((int(self.dut.word_valid.value), int(self.dut.word.value)))

    async def write(self, address, value):
        done = Event()
        self.requests.append(("write", address, value, done))
        await done.wait()

    async def read(self, address):
        done = Event()
        self.requests.append(("read", address, None, done))
        await done.wait()
        return done.value

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def train(self, limit_cycles):
        """Start training and wait for it to end; returns the bench's own count of cycles."""
        await self.write(CONTROL, START)
        waited = 0
        while not self.finished.is_set():
            await self.cycles(256)
            waited += 256
            assert waited <= limit_cycles, f"training still busy after {waited} cycles"
        return self.training_cycles

    async def results(self):
        status = await self.read(STATUS)
        codes = await self.read(CODES)
        top = await self.read(TOP_TRIMS)
        low = await self.read(TRAIN_CYCLES_LOW)
        high = await self.read(TRAIN_CYCLES_HIGH)
        return {
            "busy": status & 1,
            "done": status >> 1 & 1,
            "fail": status >> 2 & 1,
            "fail_cause": status >> 3 & 3,
            "overflow": status >> 5 & 1,
            "code": codes & 7,
            "trim_even": codes >> 4 & 15,
            "trim_odd": codes >> 8 & 15,
            "top_trim_even": top >> 4 & 15,
            "top_trim_odd": top >> 8 & 15,
            "train_cycles": high << 16 | low,
        }
