#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

UI = 625e-12
EDGE = 50e-12          # source edges, as in the lane bench
SOURCE_OHM = 50
FIRST_EDGE = 1e-9
WINDOW = 4.5e-9        # each line steps up and down once, one window each
SETTLE = 0.5e-9        # levels are averaged over the last part of a window
MAX_STEP = 5e-12
START_UI = -2
STOP_UI = 6
PHASES_PER_UI = 32
LINES = ("v", "a1", "a2")
RESPONSE_FORMAT = "hebtime-rx channel responses 1"
VTC_TIES = {"vin": "pad_data", "vref": "vref", "cal": "0", "lvl_up": "0", "lvl_dn": "0", "vdd": "vdd_rx", "vss": "0"}


class ResponseError(Exception):
    pass


# STEP TO SYMBOL RESPONSE

def step_response(time, wave, rise_at, fall_at):
    """Mean of the rising step and the inverted falling step, from each source edge, and its final value.
    The window may rise first, from a line idling low, or fall first, from one idling high."""
    def level(before):
        window = (time > before - SETTLE) & (time <= before)
        if not np.any(window):
            raise ResponseError(f"no samples before {before * 1e9:.2f} ns")
        return float(np.mean(wave[window]))

    first, second = sorted((rise_at, fall_at))
    span = second - first
    if rise_at < fall_at:
        low, high = level(rise_at), level(fall_at)
        final = (high - low + high - level(fall_at + span)) / 2
    else:
        high, low = level(fall_at), level(rise_at)
        final = (high - low + level(rise_at + span) - low) / 2
    grid = np.arange(0.0, span, MAX_STEP / 2)
    rising = np.interp(rise_at + grid, time, wave) - low
    falling = high - np.interp(fall_at + grid, time, wave)
    return grid, (rising + falling) / 2, final


def crossing(grid, step, final):
    above = np.nonzero(np.sign(final) * step >= abs(final) / 2)[0]
    if final == 0 or above.size == 0 or above[0] == 0:
        raise ResponseError("the victim's step never crosses half its final value")
    k = above[0]
    return grid[k - 1] + (final / 2 - step[k - 1]) / (step[k] - step[k - 1]) * (grid[k] - grid[k - 1])


def symbol_response(grid, step, reference, *, phases_per_ui=PHASES_PER_UI, start_ui=START_UI, stop_ui=STOP_UI):
    """Half the response to one bit, at tau UI after the reference time, on a grid of phases."""
    tau = start_ui + np.arange((stop_ui - start_ui) * phases_per_ui) / phases_per_ui
    at = reference + tau * UI
    if at[-1] > grid[-1]:
        raise ResponseError(f"the step window ends before {stop_ui} UI")
    pulse = np.interp(at, grid, step, left=0.0) - np.interp(at - UI, grid, step, left=0.0)
    return tau, pulse / 2


# DECK

def vtc_ports(netlist):
    found = re.search(r"^\s*\.subckt\s+vtc\s+(.*?)$((?:\n\+.*$)*)", Path(netlist).read_text(), re.I | re.M)
    if not found:
        raise ResponseError(f"{netlist} holds no vtc, which loads the data pad")
    ports = (found.group(1) + " " + found.group(2).replace("+", " ")).split()
    return [port.lower() for port in ports]


def vtc_line(name, ports, tracking):
    nodes = []
    for port in ports:
        if port in VTC_TIES:
            nodes.append(VTC_TIES[port])
        elif port == "clk":
            nodes.append("0" if tracking else "vdd_rx")
        elif re.fullmatch(r"trim[0-4]|range[01]", port):
            nodes.append("0")
        elif port in ("start", "stop"):
            nodes.append(f"{name}_{port}")
        else:
            raise ResponseError(f"vtc port {port} has no tie in the response deck")
    return f"x{name} {' '.join(nodes)} vtc"


def source(name, rise_at, fall_at, vdd):
    idle, other = (vdd, 0.0) if fall_at < rise_at else (0.0, vdd)
    first, second = sorted((rise_at, fall_at))
    points = [(0.0, idle), (first - EDGE / 2, idle), (first + EDGE / 2, other), (second - EDGE / 2, other),
              (second + EDGE / 2, idle)]
    return f"vsrc_{name} src_{name} 0 pwl(" + " ".join(f"{t * 1e12:.1f}p {v:.4g}" for t, v in points) + ")"


def edges(line):
    """Rise and fall of a line's source. Every line idles high and falls, then rises, in its own window. A line
    idling low put the quiet lines' drivers at 0 V, where crosstalk forward-biased their ESD diodes whenever the
    pad was terminated to ground, and at ff_n40C_1v89 the run then stopped with a time step too small."""
    fall = FIRST_EDGE + 2 * LINES.index(line) * WINDOW
    return fall + WINDOW, fall


def deck(header, netlist, channel_file, vdd, corner, load_vtc=True):
    stop = FIRST_EDGE + 2 * len(LINES) * WINDOW
    lines = [f"* channel responses at the real terminations, corner {corner}",
             f".include {header}", f".include {netlist}", f".include {channel_file}", "",
             "* SUPPLIES", f"vtx vdd_tx 0 {vdd}", f"vrx vdd_rx 0 {vdd}", f"vtt vtt 0 {vdd / 2}", "",
             "* FAR END"]
    for name in LINES:
        lines += [source(name, *edges(name), vdd),
                  f"rsrc_{name} src_{name} din_{name} {SOURCE_OHM}",
                  f"xtx_{name} din_{name} vdd_tx near_{name} vdd_tx 0 tx_driver",
                  f"xbump_near_{name} near_{name} bump"]
    lines += ["", "* CHANNEL", "xchannel near_a1 near_v near_a2 near_clk pad_a1 pad_data pad_a2 pad_clk interposer"]
    lines += [f"xbump_far_{name} pad_{name} bump" for name in ("a1", "data", "a2", "clk")]
    lines += ["xpad_data pad_data vtt vref vdd_rx 0 rx_pad",
              "xpad_a1 pad_a1 vtt vref_a1 vdd_rx 0 rx_pad",
              "xpad_a2 pad_a2 vtt vref_a2 vdd_rx 0 rx_pad",
              "xpad_clk pad_clk vtt vref_clk vdd_rx 0 rx_pad", ""]
    if load_vtc:
        ports = vtc_ports(netlist)
        lines += ["* RECEIVER LOAD",
                  "* One VTC tracks and three hold at any instant, so the pad sees one hold capacitor.",
                  "cwire_pad_data pad_data 0 30f",
                  "cwire_vref vref 0 30f"]
        lines += [vtc_line(f"vtc{k}", ports, tracking=(k == 0)) for k in range(4)]
    lines += ["", ".control", "set num_threads=1",
              f"tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p",
              "wrdata responses.txt v(pad_data) v(vref)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(directory, text, name="responses.sp", timeout=900):
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (directory / name).write_text(text)
    log = directory / (Path(name).stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), name], cwd=directory, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ResponseError(f"ngspice ran past {timeout} s; see {log}")
    output = log.read_text(errors="replace") if log.exists() else ""
    trouble = [line for line in output.splitlines()
               if re.search(r"^\s*error|timestep too small|singular matrix|no such vector|could not find", line, re.I)]
    if result.returncode != 0 or trouble:
        raise ResponseError(f"ngspice failed (exit {result.returncode}): {'; '.join(trouble[:3])}; see {log}")


def read_columns(path, count):
    try:
        raw = np.atleast_2d(np.loadtxt(path))
    except (OSError, ValueError) as error:
        raise ResponseError(f"{path} can't be read: {error}")
    if raw.shape[1] != 2 * count or raw.shape[0] < 100:
        raise ResponseError(f"{path} holds {raw.shape} values, {count} vectors expected")
    return raw[:, 0], [raw[:, 2 * k + 1] for k in range(count)]


# RESPONSES

def responses_from_waves(time, pad, vref, *, phases_per_ui=PHASES_PER_UI, source_name="unknown"):
    differential = pad - vref
    grid, victim, final = step_response(time, differential, *edges("v"))
    reference = crossing(grid, victim, final)
    tau, victim_mv = symbol_response(grid, victim * 1e3, reference, phases_per_ui=phases_per_ui)
    neighbours = []
    for name in ("a1", "a2"):
        grid, coupled, _ = step_response(time, differential, *edges(name))
        neighbours.append(symbol_response(grid, coupled * 1e3, reference, phases_per_ui=phases_per_ui)[1])

    idle = np.mean(differential[(time > FIRST_EDGE - SETTLE) & (time <= FIRST_EDGE)])
    rise_at, fall_at = edges("v")
    middle = idle + final / 2 if rise_at < fall_at else idle - final / 2
    return {"format": RESPONSE_FORMAT, "phases_per_ui": phases_per_ui, "start_ui": float(tau[0]),
            "victim_mv": victim_mv.tolist(), "neighbours_mv": [n.tolist() for n in neighbours],
            "dc_mv": float(middle * 1e3), "swing_mv": float(final * 1e3),
            "pad_delay_ps": float((reference) * 1e12), "source": source_name}


def responses(header, netlist, directory, *, vdd, corner="unnamed", phases_per_ui=PHASES_PER_UI, load_vtc=True):
    """Victim and neighbour symbol responses at the data pad, from the corner's tx_driver, rx_pad and vtc."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for path, name in ((header, "header"), (netlist, "netlist")):
        if not path or not Path(path).is_file():
            raise ResponseError(f"the {name} {path} is missing")
    channel_file = directory / "channel.spice"
    channel_file.write_text(channel.spice_text(channel.fit()))
    run_ngspice(directory, deck(Path(header).resolve(), Path(netlist).resolve(), channel_file.resolve(), vdd, corner,
                                load_vtc))
    time, (pad, vref) = read_columns(directory / "responses.txt", 2)
    if time[-1] < FIRST_EDGE + 2 * len(LINES) * WINDOW * 0.999:
        raise ResponseError(f"the response run stopped at {time[-1] * 1e9:.2f} ns")
    return responses_from_waves(time, pad, vref, phases_per_ui=phases_per_ui,
                                source_name=f"model/pulse.py, {corner}, schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel symbol responses at the real terminations")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("give --vdd or set SIGNOFF_VDD")
    try:
        result = responses(args.header, args.netlist, args.dir, vdd=float(args.vdd), corner=args.corner)
    except ResponseError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(result) + "\n")
    victim = np.array(result["victim_mv"])
    print(f"swing_mv = {result['swing_mv']:.2f}", file=sys.stderr)
    print(f"main_cursor_mv = {victim.max():.2f}", file=sys.stderr)
    for k, neighbour in enumerate(result["neighbours_mv"]):
        print(f"crosstalk_{k + 1}_peak_mv = {np.abs(neighbour).max():.2f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
