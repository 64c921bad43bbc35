import csv
import json
import os
import sys
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.frontend import FrontEnd  # noqa: E402

CHUNK_WORDS = 32
WORD_BITS = 16
SUBLANES = 4

# REGISTERS
TRIM = 0x00
CONTROL = 0x05
STATUS = 0x06
RANGE = 0x08
DETAIL = 0x0C
EYE = 0x0D
ERRORS = 0x0E
SETTLE = 0x0F
THRESHOLD = 0x10
POINTER = 0x20
TABLE = 0x21
ADAPT = 0x22
LOCK = 0x23
TIMEOUT = 0x24
SWEEP_TOP = 0x25

TRAIN = 0x10
STAGE_MISSION = 4

OUTPUTS = ("status", "trim", "ramp_range", "delay", "level_shift", "cal_en", "data", "data_valid", "reg_rdata")


def known(handle):
    return handle.value.is_resolvable


class Lane:
    """The front end's codes, a chunk of words at a time while the settings hold."""

    def __init__(self, frontend):
        self.frontend = frontend
        self.bit = 0
        self.key = None
        self.chunk_start = 0
        self.chunk = None

    def next_word(self, settings):
        end = self.chunk_start + CHUNK_WORDS * WORD_BITS
        if settings != self.key or self.chunk is None or self.bit + WORD_BITS > end:
            self.fill(settings)
        offset = self.bit - self.chunk_start
        codes = self.chunk[offset:offset + WORD_BITS]
        self.bit += WORD_BITS
        return codes

    def fill(self, settings):
        delay, cal, up, down, ranges, trims = settings
        self.key = settings
        self.chunk_start = self.bit
        self.chunk = np.zeros(CHUNK_WORDS * WORD_BITS, dtype=np.int64)
        for k in range(SUBLANES):
            index = self.bit + k + SUBLANES * np.arange(CHUNK_WORDS * WORD_BITS // SUBLANES)
            self.chunk[k::SUBLANES] = self.frontend.codes(k, index, delay=delay, cal=cal, lvl_up=up, lvl_dn=down,
                                                          range_=ranges[k], trim=trims[k])


class Harness:
    def __init__(self, dut, config):
        self.dut = dut
        self.logic = dut.dut
        self.config = config
        self.lane = Lane(FrontEnd.load(config["frontend"]))
        self.word = 0
        self.unknown_words = 0
        self.checking = False
        self.trace = []
        self.pending_write = None

    # WORDS
    def settings(self):
        trim = int(self.dut.trim.value)
        ranges = int(self.dut.ramp_range.value)
        shift = int(self.dut.level_shift.value)
        return (int(self.dut.delay.value), bool(int(self.dut.cal_en.value)), bool(shift & 1), bool(shift & 2),
                tuple((ranges >> (2 * k)) & 3 for k in range(SUBLANES)),
                tuple((trim >> (5 * k)) & 31 for k in range(SUBLANES)))

    async def step(self, count=1):
        for _ in range(count):
            await FallingEdge(self.dut.word_tick)
            if self.checking and not all(known(getattr(self.dut, name)) for name in OUTPUTS):
                self.unknown_words += 1
            if not known(self.dut.trim) or not known(self.dut.ramp_range) or not known(self.dut.delay):
                settings = (32, False, False, False, (0,) * 4, (16,) * 4)
            else:
                settings = self.settings()
            codes = self.lane.next_word(settings)
            self.dut.next_codes.value = int(sum(int(c) << (3 * j) for j, c in enumerate(codes)))
            self.dut.reg_we.value = 0
            if self.pending_write is not None:
                address, value = self.pending_write
                self.dut.reg_addr.value = address
                self.dut.reg_wdata.value = value
                self.dut.reg_we.value = 1
                self.pending_write = None
            self.word += 1
            if self.config.get("trace", True):
                self.record()

    def record(self):
        if not known(self.dut.status):
            return
        thresholds = int(self.logic.thresholds.value)
        trim = int(self.dut.trim.value)
        ranges = int(self.dut.ramp_range.value)
        status = int(self.dut.status.value)
        self.trace.append([self.word, status & 7, status, int(self.dut.cal_en.value), int(self.dut.level_shift.value),
                           int(self.dut.delay.value), int(self.logic.sync_errors.value),
                           int(self.logic.error_count.value)]
                          + [(trim >> (5 * k)) & 31 for k in range(SUBLANES)]
                          + [(ranges >> (2 * k)) & 3 for k in range(SUBLANES)]
                          + [(thresholds >> (5 * h)) & 31 for h in range(16)]
                          + [int(self.dut.word_running.value)])

    # REGISTER PORT
    async def write(self, address, value):
        self.pending_write = (address, value)
        await self.step()
        await self.step()

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        return int(self.dut.reg_rdata.value)

    # SEQUENCE
    async def reset(self, words):
        self.dut.rst_n.value = 0
        await self.step(words)
        self.dut.rst_n.value = 1
        await self.step(3)

    async def setup(self):
        limits = self.config["limits"]
        for name, address in (("settle_words", SETTLE), ("adapt_words", ADAPT), ("lock_timeout", LOCK),
                              ("stage_timeout", TIMEOUT), ("sweep_top", SWEEP_TOP)):
            if limits.get(name) is not None:
                await self.write(address, int(limits[name]))
        await self.write(POINTER, 0)
        for value in self.config["shift_table"]:
            await self.write(TABLE, int(value) & 0xFF)
        await self.write(CONTROL, TRAIN)

    def status(self):
        return int(self.dut.status.value) if known(self.dut.status) else None

    async def train(self, max_words):
        start = self.word
        while self.word - start < max_words:
            await self.step()
            status = self.status()
            if status is None:
                continue
            stage, busy, timed_out = status & 7, (status >> 7) & 1, (status >> 5) & 1
            if stage == STAGE_MISSION or (not busy and timed_out and self.word - start > 4):
                break
        return self.word - start

    def reset_values(self):
        return (known(self.dut.trim) and int(self.dut.trim.value) == 0x84210
                and int(self.dut.ramp_range.value) == 0 and int(self.dut.delay.value) == 32
                and int(self.dut.cal_en.value) == 0 and int(self.dut.level_shift.value) == 0
                and int(self.dut.status.value) == 0 and int(self.dut.data_valid.value) == 0)


@cocotb.test()
async def train_receiver(dut):
    config = json.loads(Path(os.environ["HEBTIME_TRAINING_CONFIG"]).read_text())
    limits = config["limits"]
    harness = Harness(dut, config)
    cpu_start = time.process_time()

    dut.stop_above.value = int(limits.get("stop_above", 64))
    await harness.reset(3)
    harness.checking = True
    await harness.step(2)
    await harness.setup()

    # RESET IN TRAINING
    reset_values = None
    reset_at = limits.get("reset_at_word")
    if reset_at is not None:
        await harness.train(int(reset_at))
        harness.dut.rst_n.value = 0
        await harness.step(2)
        reset_values = harness.reset_values()
        harness.dut.rst_n.value = 1
        await harness.step(3)
        await harness.setup()

    words = await harness.train(int(limits.get("max_words", 12000)))
    status = harness.status()

    # MISSION
    mission_words = int(limits.get("mission_words", 128))
    locked_words = 0
    valid_words = 0
    mission_errors = None
    if status is not None and status & 7 == STAGE_MISSION:
        await harness.write(ERRORS, 0)
        for _ in range(mission_words):
            await harness.step()
            status = harness.status()
            locked_words += (status >> 3) & 1
            valid_words += (status >> 6) & 1
        mission_errors = await harness.read(ERRORS)

    thresholds = [await harness.read(THRESHOLD + h) for h in range(16)]
    detail = await harness.read(DETAIL)
    eye = await harness.read(EYE)
    trims = [await harness.read(TRIM + k) for k in range(SUBLANES)]
    ranges = [await harness.read(RANGE + k) for k in range(SUBLANES)]
    status = harness.status()

    trace_path = Path(config["workdir"]) / "training_trace.csv"
    with open(trace_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["word", "state", "status", "cal_en", "level_shift", "delay", "sync_errors", "error_count"]
                        + [f"trim{k}" for k in range(SUBLANES)] + [f"range{k}" for k in range(SUBLANES)]
                        + [f"threshold{h}" for h in range(16)] + ["clk_word_running"])
        writer.writerows(harness.trace)

    sweep_top = await harness.read(SWEEP_TOP)
    result = {"range": ranges, "trim": trims, "delay": int(dut.delay.value), "thresholds": thresholds,
              "sweep_top": sweep_top,
              "status": status, "words": words, "trace": str(trace_path), "detail": detail,
              "eye_start": eye & 0x3F, "eye_length": eye >> 6, "mission_words": mission_words,
              "mission_errors": mission_errors, "locked_words": locked_words, "valid_words": valid_words,
              "unknown_words": harness.unknown_words, "reset_values": reset_values,
              "bits_simulated": harness.lane.bit, "cpu_s": time.process_time() - cpu_start}
    Path(config["workdir"], "training_result.json").write_text(json.dumps(result, indent=1) + "\n")
