#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import lane_measure as measure  # noqa: E402

UI = 625e-12
VDD = 1.8
SEEDS = {"a1": 0x2D41, "v": 0x1A7F, "a2": 0x6C05}
LAG = 37
COMPARED = 128
END_UI = 180
PLANTED = [5, 70, 127, 140]     # received bits flipped; the last lies after the compared bits
INVALID_WORDS = 3
VALID_WORDS = 10
WORD = 10e-9
EDGE = 1e-12


def write_raw(path, names, columns):
    table = np.column_stack(columns)
    header = ["Title: synthetic lane run", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(table.astype("<f8").tobytes())


def ramps():
    # Inside the compared bits (sent 37 to 164) vrx draws 4 mA, and 2 mA more for the first 125 ps
    # of every UI, vtt sources 3 mA in even UIs and sinks 1 mA in odd ones, and vtx draws 2 mA.
    # Outside them every supply draws much more, so a window in the wrong place shows. Edges are
    # 1 ps ramps centred on the nominal times, which keeps every area exact.
    edges = []
    for n in range(1, END_UI):
        edges += [n * UI, n * UI + 125e-12]
    edges += [(LAG - 0.5) * UI, (LAG + COMPARED + 0.5) * UI]
    edges = sorted(set(edges))

    def level(t):
        n = int(np.floor(t / UI))
        if not LAG - 0.5 <= t / UI < LAG + COMPARED + 0.5:
            return (20e-3, 10e-3, 8e-3)
        spike = 2e-3 if (t - n * UI) < 125e-12 else 0.0
        return (4e-3 + spike, 3e-3 if n % 2 == 0 else -1e-3, 2e-3)

    time, values = [0.0], [level(0.0)]
    for edge in edges:
        time += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level(edge - EDGE), level(edge + EDGE)]
    time.append(END_UI * UI)
    values.append(level(END_UI * UI - EDGE))
    return np.array(time), np.array(values)


def analog(path):
    time, values = ramps()
    # ngspice gives a source's current as flowing into its positive terminal
    write_raw(path, ["time", "i(vrx)", "i(vtt)", "i(vtx)"],
              [time, -values[:, 0], -values[:, 1], -values[:, 2]])


def words(path):
    sent = measure.prbs15(SEEDS["v"], 400)
    received = sent[LAG:LAG + 16 * VALID_WORDS].copy()
    received[PLANTED] ^= 1
    garbage = np.random.default_rng(7).integers(0, 2, 16 * INVALID_WORDS)

    periods = INVALID_WORDS + VALID_WORDS + 1
    points_per_word = 20
    index = np.arange(periods * points_per_word + 1)
    time = index * WORD / points_per_word
    period = np.minimum(index // points_per_word, periods - 1)
    phase = index % points_per_word
    clk100 = np.where((phase > 0) & (phase < points_per_word // 2), VDD, 0.0)
    valid = np.where((period >= INVALID_WORDS) & (period < INVALID_WORDS + VALID_WORDS) & (phase > 0), VDD, 0.0)
    stream = np.concatenate([garbage, received, np.zeros(16, dtype=int)])
    data = [np.where(stream[16 * period + bit] == 1, VDD, 0.0) for bit in range(16)]
    names = ["time"] + [f"v(data_{bit})" for bit in range(16)] + ["v(data_valid)", "v(clk100)"]
    write_raw(path, names, [time] + data + [valid, clk100])


if __name__ == "__main__":
    analog(HERE / "lane_synthetic_analog.raw")
    words(HERE / "lane_synthetic_words.raw")
