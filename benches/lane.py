#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "lane_cosim.so"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CAPTURE_CELL = "sky130_fd_sc_hd__dfxtp_1"

CELLS = ["rx_pad", "tx_driver", "vtc", "time_amp", "tdc", "pingpong_latch", "timing_gen",
         "clk_rx_buffer", "clk_delay", "quad_divider", "word_divider"]

UI = 625e-12
EDGE = 50e-12
SOURCE_OHM = 50
SEEDS = {"a1": 0x2D41, "v": 0x1A7F, "a2": 0x6C05}
LOGIC_RESET_RELEASE = 0.5e-9
RESET_RELEASE = 12.5e-9  # the logic's settings load takes at most 11.4 ns, and the dividers wait for it
STEP = 10e-12
MAX_STEP = 10e-12
STARTUP_BITS = 24       # bits dropped by the stand-in decode, two words of capture pipeline and more
MAX_LAG = 64
TRIM_CODE = 16
DELAY_CODE = 4          # stand-in logic only; the real logic writes its own code

SUBLANES = range(4)
BITS = range(7)


class LaneError(Exception):
    pass


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


# INPUTS

def arguments():
    parser = argparse.ArgumentParser(description="PRBS-15 lane through the channel into the receiver")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    parser.add_argument("--ui", type=int, default=272, help="unit intervals to simulate")
    parser.add_argument("--standin", default="", help="cells to replace by stand-ins even if present (quick runs)")
    parser.add_argument("--delay-code", type=int, default=DELAY_CODE, help="clk_delay code without the logic")
    parser.add_argument("--no-logic", action="store_true", help="decode the banks in Python (quick runs)")
    parser.add_argument("--minutes", type=float, default=42, help="limit of the simulation, inside the bench's 45 minutes in signoff")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of an earlier run")
    args = parser.parse_args()

    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            raise LaneError(f"no {name}: set SIGNOFF_{name.upper()} or give --{name}")
    if args.vdd is None:
        try:
            args.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise LaneError("SIGNOFF_VDD is missing or not a number")
    if not 1.0 < args.vdd < 2.5:
        raise LaneError(f"supply {args.vdd} V is outside any corner of this kit")
    if not 200 <= args.ui <= 2000:
        raise LaneError("--ui must lie between 200 and 2000")
    if not 0 <= args.delay_code <= 63:
        raise LaneError("--delay-code must lie between 0 and 63")
    args.dir = Path(args.dir).resolve()
    args.dir.mkdir(parents=True, exist_ok=True)
    return args


def read_header(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaneError(f"header {path} can't be read: {error}")
    if not re.search(r"^\s*\.(lib|include)\b", text, re.I | re.M) or not re.search(r"^\s*\.temp\b", text, re.I | re.M):
        raise LaneError(f"header {path} has no models or no temperature")
    return Path(path).resolve()


def netlist_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaneError(f"netlist {path} can't be read: {error}")
    opened = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)
    closed = re.findall(r"^\s*\.ends\b", text, re.I | re.M)
    if len(opened) != len(closed):
        raise LaneError(f"netlist {path} opens {len(opened)} subcircuits and closes {len(closed)}")
    return {name.lower() for name in opened}


def without_cells(netlist, cells, directory):
    """A copy of the netlist without the given subcircuits, so that stand-ins can replace them."""
    text = Path(netlist).read_text()
    for cell in cells:
        text = re.sub(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b[^\n]*", f"* {cell} replaced by its stand-in",
                      text, flags=re.I | re.M | re.S)
    target = directory / "cells_kept.spice"
    target.write_text(text)
    return target


def capture_cell(directory):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBRARY
    try:
        text = source.read_text()
    except OSError as error:
        raise LaneError(f"standard cells can't be read: {error}")
    found = re.search(rf"^\.subckt {CAPTURE_CELL} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not found:
        raise LaneError(f"{CAPTURE_CELL} is not in {source}")
    ports = found.group(1).split()
    if ports != ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]:
        raise LaneError(f"{CAPTURE_CELL} has ports {' '.join(ports)}")
    gated = [line for line in found.group(2).splitlines() if len(line.split()) > 2 and line.split()[2] == "D"]
    if len(gated) != 2:
        raise LaneError(f"{CAPTURE_CELL} has {len(gated)} transistors on D, 2 expected")

    # The D pin sees only the gates of the cell's input inverter, so the other 22 transistors are
    # dropped: 56 whole flip-flops would cost more CPU than the receiver itself.
    target = directory / "capture_load.spice"
    target.write_text(f"* input inverter of {CAPTURE_CELL}, copied from the PDK's standard-cell SPICE\n"
                      f".subckt capture_load D VGND VNB VPB VPWR\n" + "\n".join(gated) + "\n.ends capture_load\n")
    return target


def channel(directory):
    target = directory / "channel.spice"
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "channel.py"), "--spice", str(target)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    if result.returncode != 0 or not target.exists():
        raise LaneError(f"model/channel.py failed: {result.stderr.strip()[-400:]}")
    if not re.search(r"^\.subckt interposer\b", target.read_text(), re.M):
        raise LaneError("the channel netlist has no interposer subcircuit")
    return target


# STIMULUS

def pwl(bits, high, name):
    points = [(0.0, bits[0] * high)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            points.append((n * UI - EDGE / 2, bits[n - 1] * high))
            points.append((n * UI + EDGE / 2, bits[n] * high))
    lines = [f"v{name} src_{name} 0 pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{t * 1e12:.1f}p {v:.4g}" for t, v in points[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def bank_name(bank, sublane, bit):
    return f"{bank}_{sublane}_{bit}"


# DECK

def deck(args, header, netlist, standins, channel_file, capture_file, sent, logic):
    vdd = args.vdd
    stop = args.ui * UI
    trims = [f"trim_{k}_{j}" for k in SUBLANES for j in range(5)]
    ranges = [f"range_{k}_{j}" for k in SUBLANES for j in range(2)]
    delays = [f"delay_{j}" for j in range(6)]
    banks = [bank_name(b, k, i) for b in "ab" for k in SUBLANES for i in BITS]

    lines = [f"* hebtime-rx lane, PRBS-15 at 1.6 Gb/s, corner {args.corner}",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {BEHAVIOURAL / cell}.spice" for cell in standins]
    lines += [f".include {channel_file}", f".include {capture_file}",
              f".include {ROOT / 'circuits' / 'sublane.spice'}",
              f".include {ROOT / 'circuits' / 'receiver.spice'}",
              ".options klu bypass=1", ""]

    lines += ["* SUPPLIES",
              f"vrx vdd_rx 0 {vdd}",
              f"vtt vtt 0 {vdd / 2}",
              f"vtx vdd_tx 0 {vdd}",
              f"vneighbour vdd_neighbour 0 {vdd}",
              f"vtt_neighbour vtt_neighbour 0 {vdd / 2}",
              f"vcapture vdd_capture 0 {vdd}",
              f"vhigh high 0 {vdd}", ""]

    lines += ["* FAR END"]
    for name in ("a1", "v", "a2", "clk"):
        lines.append(pwl(sent[name], vdd, name))
        supply = "vdd_tx" if name in ("v", "clk") else "vdd_neighbour"
        lines.append(f"rsrc_{name} src_{name} din_{name} {SOURCE_OHM}")
        lines.append(f"xtx_{name} din_{name} {supply} near_{name} {supply} 0 tx_driver")
        lines.append(f"xbump_near_{name} near_{name} bump")
    lines += ["", "* CHANNEL",
              "xchannel near_a1 near_v near_a2 near_clk pad_a1 pad_data pad_a2 pad_clk interposer"]
    for name in ("a1", "data", "a2", "clk"):
        lines.append(f"xbump_far_{name} pad_{name} bump")
    lines += ["* neighbours end in their own lanes' pads",
              "xpad_a1 pad_a1 vtt_neighbour vref_a1 vdd_neighbour 0 rx_pad",
              "xpad_a2 pad_a2 vtt_neighbour vref_a2 vdd_neighbour 0 rx_pad", ""]

    lines += ["* RESETS",
              f"vrst rst 0 pwl(0 {vdd} {RESET_RELEASE * 1e9:g}n {vdd} {RESET_RELEASE * 1e9 + 0.1:g}n 0)",
              f"vrst_n rst_n 0 pwl(0 0 {LOGIC_RESET_RELEASE * 1e9:g}n 0 {LOGIC_RESET_RELEASE * 1e9 + 0.1:g}n {vdd})",
              ""]

    lines += ["* RECEIVER",
              "xrx pad_data pad_clk vtt vdd_rx 0 rst",
              "+ " + " ".join(trims), "+ " + " ".join(ranges), "+ " + " ".join(delays), "+ lvl_up lvl_dn cal",
              "+ " + " ".join(banks[:28]), "+ " + " ".join(banks[28:]), "+ clk200 clk100 receiver", ""]

    lines.append("* CAPTURE LOADS")
    lines.append("* The loads' own supply is kept out of the energy.")
    for net in banks:
        lines.append(f"xload_{net} {net} 0 0 vdd_capture vdd_capture capture_load")
    lines.append("")

    lines.append("* RAMP RANGE, held low until the logic's ramp_range outputs replace these ties")
    lines += [f"r{net} {net} 0 1" for net in ranges]
    lines.append("")

    if logic:
        lines += logic_lines(vdd, trims, delays, banks)
    else:
        lines += ["* STAND-IN LOGIC",
                  "* Controls are held at reset values and the banks are decoded by sign after the run."]
        code = format(TRIM_CODE, "05b")[::-1]
        for k in SUBLANES:
            for j in range(5):
                lines.append(f"rtrim_{k}_{j} trim_{k}_{j} {'high' if code[j] == '1' else '0'} 1")
        delay = format(args.delay_code, "06b")[::-1]
        for j in range(6):
            lines.append(f"rdelay_{j} delay_{j} {'high' if delay[j] == '1' else '0'} 1")
        lines += ["rlvl_up lvl_up 0 1", "rlvl_dn lvl_dn 0 1", "rcal cal 0 1", ""]

    full = ["i(vrx)", "i(vtt)", "i(vtx)", "v(pad_data)", "v(xrx.vref)", "v(clk200)", "v(clk100)"]
    full += [f"v(xrx.xsub{k}.en)" for k in SUBLANES]
    if logic:
        sampled = [f"v(data_{i})" for i in range(16)] + ["v(data_valid)", "v(clk100)"]
    else:
        sampled = [f"v({net})" for net in banks] + ["v(clk200)"]
    lines += [".save " + " ".join(full), ".save " + " ".join(sorted(set(sampled) - set(full))), "",
              ".control",
              f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
              "write lane_analog.raw " + " ".join(full),
              "linearize " + " ".join(sampled),
              "write lane_digital.raw",
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def logic_lines(vdd, trims, delays, banks):
    inputs = ["rst_n", "clk200", "clk100"] + [bank_name("a", k, i) for k in SUBLANES for i in BITS] \
        + [bank_name("b", k, i) for k in SUBLANES for i in BITS]
    outputs = [f"data_{i}" for i in range(16)] + ["data_valid"] + trims + delays + ["lvl_up", "lvl_dn", "cal"] \
        + [f"status_{i}" for i in range(8)]
    digital_in = [f"logic_in_{n}" for n in range(len(inputs))]
    digital_out = [f"logic_out_{n}" for n in range(len(outputs))]

    # d_cosim lists a vector port most significant bit first
    def wrapped(names):
        names = list(reversed(names))
        return "\n".join("+ " + " ".join(names[k:k + 12]) for k in range(0, len(names), 12))

    return ["* LOGIC",
            f".model logic_in adc_bridge(in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} rise_delay=10p fall_delay=10p)",
            f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
            f'.model lane_logic d_cosim(simulation="{COSIM_LIBRARY}" delay=10p)',
            "abridge_in [" + " ".join(inputs) + "]",
            "+ [" + " ".join(digital_in) + "] logic_in",
            "alogic [", wrapped(digital_in), "+ ] [", wrapped(digital_out), "+ ] lane_logic",
            "abridge_out [" + " ".join(digital_out) + "]",
            "+ [" + " ".join(outputs) + "] logic_out", ""]


# RUN

def simulate(directory, text, minutes):
    # XSPICE devices would tighten trtol to 1 for the whole deck, which costs a fifth more steps
    # with no gain in the analog blocks, so the analog default of 7 is kept.
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset skywaterpdk\nset num_threads=1\nset xtrtol=7\n")
    deck_file = directory / "lane.sp"
    deck_file.write_text(text)
    for stale in ("lane_analog.raw", "lane_digital.raw"):
        (directory / stale).unlink(missing_ok=True)
    log = directory / "lane.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck_file)], cwd=directory,
                                timeout=minutes * 60, capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise LaneError(f"ngspice ran past {minutes} minutes; see {log}")
    output = log.read_text(errors="replace") if log.exists() else ""
    trouble = [line for line in output.splitlines()
               if re.search(r"^\s*error|timestep too small|singular matrix|no such vector|could not find", line, re.I)]
    if result.returncode != 0 or trouble:
        detail = "; ".join(trouble[:3]) or result.stderr.strip()[-300:]
        raise LaneError(f"ngspice failed (exit {result.returncode}): {detail}; see {log}")
    return measure.read_raw(directory / "lane_analog.raw"), measure.read_raw(directory / "lane_digital.raw")


# MEASUREMENT

def sampling_instants(analog, vdd):
    time_axis = measure.vector(analog, "time")
    instants = []
    for k in SUBLANES:
        edges = measure.crossings(time_axis, measure.vector(analog, f"v(xrx.xsub{k}.en)"), vdd / 2)
        instants += [(t, k) for t in edges if t > RESET_RELEASE]
    instants.sort()
    return instants


def write_eye(directory, analog, instants, sent_victim):
    time_axis = measure.vector(analog, "time")
    pad = measure.vector(analog, "v(pad_data)")
    vref = measure.vector(analog, "v(xrx.vref)")
    moments = np.array([t for t, _ in instants])
    differential = np.interp(moments, time_axis, pad - vref)
    decisions = (differential > 0).astype(np.int8)
    eye = measure.align(decisions, sent_victim, skip=STARTUP_BITS // 2, max_lag=MAX_LAG)
    with open(directory / "lane_eye.csv", "w") as handle:
        handle.write("# generated by benches/lane.py: pad voltage less vref at each sampling instant\n")
        handle.write("time_ns,sublane,pad_mv,sent_bit\n")
        for j, ((moment, sublane), value) in enumerate(zip(instants, differential)):
            index = j + eye.lag
            if j >= STARTUP_BITS // 2 and index < len(sent_victim):
                handle.write(f"{moment * 1e9:.4f},{sublane},{value * 1e3:.2f},{sent_victim[index]}\n")
    return eye, moments, differential


def main():
    started = time.time()
    args = arguments()
    header = read_header(args.header)
    present = netlist_cells(args.netlist)
    forced = set(CELLS) if args.standin == "all" else {c for c in args.standin.split(",") if c}
    unknown = forced - set(CELLS)
    if unknown:
        raise LaneError(f"no such cell to stand in: {', '.join(sorted(unknown))}")
    standins = [cell for cell in CELLS if cell not in present or cell in forced]
    logic = COSIM_LIBRARY.exists() and not args.no_logic

    names = standins + ([] if logic else ["logic"])
    print(f"stand-ins: {', '.join(names) if names else 'none'}", file=sys.stderr)

    # The lane rows hold transistors, so a sign-off run with any stand-in must not pass.
    if names and "SIGNOFF_DIR" in os.environ:
        raise LaneError(f"{', '.join(names)} would run as stand-ins, but the lane rows need transistors: "
                        f"the bench must list every leaf cell and the logic library must be built")

    bits = args.ui + 8
    sent = {name: measure.prbs15(seed, bits) for name, seed in SEEDS.items()}
    sent["clk"] = np.arange(bits, dtype=np.int8) % 2

    netlist = Path(args.netlist).resolve()
    replaced = sorted(forced & present)
    if replaced:
        netlist = without_cells(netlist, replaced, args.dir)
    text = deck(args, header, netlist, standins, channel(args.dir),
                capture_cell(args.dir), sent, logic)
    if args.measure_only:
        analog = measure.read_raw(args.dir / "lane_analog.raw")
        digital = measure.read_raw(args.dir / "lane_digital.raw")
    else:
        analog, digital = simulate(args.dir, text, minutes=args.minutes)

    time_axis = measure.vector(analog, "time")
    if time_axis[-1] < args.ui * UI * 0.999:
        raise LaneError(f"the run stopped at {time_axis[-1] * 1e9:.2f} ns")

    # DECISIONS
    vdd = args.vdd
    digital_time = measure.vector(digital, "time")
    if logic:
        received = measure.decode_words(digital_time, [measure.vector(digital, f"v(data_{i})") for i in range(16)],
                                        measure.vector(digital, "v(data_valid)"),
                                        measure.vector(digital, "v(clk100)"), vdd)
    else:
        bank = {b: [[measure.vector(digital, f"v({bank_name(b, k, i)})") for i in BITS] for k in SUBLANES]
                for b in "ab"}
        received, _, _ = measure.decode_banks(digital_time, bank["a"], bank["b"],
                                              measure.vector(digital, "v(clk200)"), vdd)
    # Every word that the logic marks valid was built after reset, so only the stand-in decode drops bits.
    skip = 0 if logic else STARTUP_BITS
    if received.size < skip + 127:
        print(f"lane: only {received.size} bits were decided", file=sys.stderr)
    if received.size <= skip:
        raise LaneError(f"only {received.size} bits were decided, none after start-up")
    result = measure.align(received, sent["v"], skip=skip, max_lag=MAX_LAG)
    print(f"lane: {result.message()}", file=sys.stderr)
    if result.error_positions:
        print(f"lane: errors at received bits {result.error_positions[:20]}", file=sys.stderr)

    neighbour, _ = measure.quieter_neighbour(sent["a1"], sent["a2"], result.first_sent, result.compared)

    # ENERGY
    start = result.first_sent * UI
    stop = start + result.compared * UI
    if stop > time_axis[-1]:
        raise LaneError("the compared bits run past the end of the simulation")
    rx = measure.receiver_energy(time_axis, -measure.vector(analog, "i(vrx)"), -measure.vector(analog, "i(vtt)"),
                                 vdd, start, stop)
    tx = measure.supply_energy(time_axis, -measure.vector(analog, "i(vtx)"), vdd, start, stop)

    # EYE
    instants = sampling_instants(analog, vdd)
    eye, moments, differential = write_eye(args.dir, analog, instants, sent["v"])
    if eye.aligned:
        labels = np.array([sent["v"][j + eye.lag] for j in range(len(moments)) if j + eye.lag < len(sent["v"])])
        height = measure.sampled_eye(differential[STARTUP_BITS // 2:len(labels)], labels[STARTUP_BITS // 2:])
        print(f"lane: sampled eye at the VTC input {height * 1e3:.1f} mV high", file=sys.stderr)
    else:
        print(f"lane: sampled eye: {eye.message()}", file=sys.stderr)
    pad = measure.vector(analog, "v(pad_data)") - measure.vector(analog, "v(xrx.vref)")
    edges = np.concatenate([measure.crossings(time_axis, pad, 0.0, rising) for rising in (True, False)])
    edges = edges[edges > RESET_RELEASE]
    if edges.size and moments.size:
        phase = (measure.folded_phase(moments, UI) - measure.folded_phase(edges, UI)) % 1.0
        print(f"lane: sampling point {phase:.2f} UI after the data transitions at the pad", file=sys.stderr)

    figures = {"bit_errors": result.errors,
               "bits_compared": result.compared,
               "data_rate_gbps": 1e-9 / UI,
               "aggressor_transitions": neighbour,
               "rx_energy_pj_per_bit": rx / result.compared * 1e12,
               "driver_energy_pj_per_bit": tx / result.compared * 1e12,
               "ui_simulated": args.ui,
               "standin_blocks": len(names)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lane: {time.time() - started:.0f} s in all", file=sys.stderr)



if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError) as error:
        fail(str(error))
