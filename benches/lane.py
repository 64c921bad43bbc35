#!/usr/bin/env python3
import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane_measure as measure  # noqa: E402
from reaped import wait_reaped  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "lane_cosim.so"
MODEL_BENCH = ROOT / "benches" / "model_bench.py"
DEFAULT_SETTINGS = ROOT / "tests" / "cases" / "lane_config.txt"
SETTINGS_NAME = "lane_settings.txt"  # the co-simulation wrapper opens this name in its working folder
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CAPTURE_CELL = "sky130_fd_sc_hd__dfxtp_1"

CELLS = ["rx_pad", "tx_driver", "vtc", "time_amp", "tdc", "pingpong_latch", "timing_gen",
         "clk_rx_buffer", "clk_delay", "quad_divider", "word_divider", "reference_divider"]

UI = 625e-12
EDGE = 50e-12
SOURCE_OHM = 50
SEEDS = {"a1": 0x2D41, "v": 0x1A7F, "a2": 0x6C05}
LOGIC_RESET_RELEASE = 0.5e-9
RESET_RELEASE = 8.75e-9     # the settings load ends by 3.1 ns, and clk_delay must flush its first edges
STEP = 10e-12
MAX_STEP = 10e-12           # the step check judges it against half of it
COMPARED_BITS = 128
CAPTURE_LATENCY_UI = 10     # from the start of a sent bit to the clk200 edge that captures its bank
SETTLED_UI = 16             # from the first clk200 edge to the first bit compared, about 1.5 vref time constants
VALID_TO_END_UI = 51        # after data_valid first rises: 49 UI until the last compared bit is captured, 2 spare
LONGEST_UI = 240
REPLAY_UI = 160             # logic latency and the last valid word, after the transistor run
MAX_LAG = 64
STEP_SEGMENT_UI = 40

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
    parser.add_argument("--settings", help="lane settings file to use instead of training on the model (quick runs)")
    parser.add_argument("--ui", type=int, help="unit intervals of the transistor run, instead of stopping "
                        f"{VALID_TO_END_UI} UI after data_valid rises")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--standin", default="", help="cells to replace by stand-ins even if present (quick runs)")
    # The lane takes about 1300 to 1400 CPU-s, and in a sign-off run with other simulations beside it
    # its transistor run passed 25 minutes of wall time, so the limit only guards against a hung run.
    parser.add_argument("--minutes", type=float, default=45, help="limit of each simulation")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of an earlier run")
    parser.add_argument("--step-check", action="store_true",
                        help="run the start of the lane at the largest step and at half of it, and compare")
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
    if args.ui is not None and not 40 <= args.ui <= 2000:
        raise LaneError("--ui must lie between 40 and 2000")
    if not 1 <= args.max_step <= 20:
        raise LaneError("--max-step must lie between 1 and 20 ps")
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


def subcircuit_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if not found:
        raise LaneError(f"{path} defines no {name}")
    return found.group(1).split()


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


# SETTINGS

def settings(args):
    """The lane settings in the run folder, trained on the model at this corner, and the model's result."""
    target = args.dir / SETTINGS_NAME
    if args.settings:
        source = Path(args.settings).resolve()
        if "SIGNOFF_DIR" in os.environ:
            raise LaneError("under signoff the lane takes its settings from training on the model")
        model = None
    elif MODEL_BENCH.exists():
        from model_bench import run_model
        try:
            model = run_model(args.dir, header=args.header, netlist=args.netlist, corner=args.corner, vdd=args.vdd)
        except Exception as error:
            raise LaneError(f"the model bench failed: {error}")
        source = Path(model["settings"]).resolve()
        for name, value in model["figures"].items():
            print(f"model_{name} = {value:.6g}")
    else:
        print(f"lane: no model bench yet, so the settings come from {DEFAULT_SETTINGS.relative_to(ROOT)}",
              file=sys.stderr)
        source, model = DEFAULT_SETTINGS, None
    if source != target.resolve():
        shutil.copyfile(source, target)
    return measure.read_settings(target), model


# STIMULUS

def pwl(bits, high, name):
    points = [(0.0, bits[0] * high)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            points.append((n * UI - EDGE / 2, bits[n - 1] * high))
            points.append((n * UI + EDGE / 2, bits[n] * high))
    return pwl_source(f"v{name}", f"src_{name}", points)


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{t * 1e12:.2f}p {v:.4g}" for t, v in points[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def bank_name(bank, sublane, bit):
    return f"{bank}_{sublane}_{bit}"


BANKS = [bank_name(b, k, i) for b in "ab" for k in SUBLANES for i in BITS]
TRIMS = [f"trim_{k}_{j}" for k in SUBLANES for j in range(5)]
RANGES = [f"range_{k}_{j}" for k in SUBLANES for j in range(2)]
DELAYS = [f"delay_{j}" for j in range(6)]


# DECKS

def receiver_instance(ports):
    # Ports connect by name, so the deck follows the receiver's port list.
    nets = {"vdd": "vdd_rx", "vss": "0"}
    known = set(["pad_data", "pad_clk", "vtt", "rst", "lvl_up", "lvl_dn", "cal", "clk200", "clk100", "clk_reference"]
                + TRIMS + RANGES + DELAYS + BANKS)
    unknown = [port for port in ports if port not in known and port not in nets]
    if unknown:
        raise LaneError(f"the receiver has ports the lane does not drive: {' '.join(unknown)}")
    connected = [nets.get(port, port) for port in ports]
    lines = ["xrx"]
    for k in range(0, len(connected), 14):
        lines.append("+ " + " ".join(connected[k:k + 14]))
    lines.append("+ receiver")
    return lines


def resets(vdd):
    return [f"vrst rst 0 pwl(0 {vdd} {RESET_RELEASE * 1e9:g}n {vdd} {RESET_RELEASE * 1e9 + 0.1:g}n 0)",
            f"vrst_n rst_n 0 pwl(0 0 {LOGIC_RESET_RELEASE * 1e9:g}n 0 {LOGIC_RESET_RELEASE * 1e9 + 0.1:g}n {vdd})"]


def deck(args, header, netlist, standins, channel_file, capture_file, receiver_file, sent):
    vdd = args.vdd

    lines = [f"* hebtime-rx lane, PRBS-15 at 1.6 Gb/s, corner {args.corner}",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {BEHAVIOURAL / cell}.spice" for cell in standins]
    # A 1 mV node and 1 nA current tolerance let quiet devices be bypassed. The defaults cost a fifth
    # more CPU time and moved no sampling instant by more than 0.7 ps.
    lines += [f".include {channel_file}", f".include {capture_file}",
              f".include {ROOT / 'circuits' / 'sublane.spice'}",
              f".include {receiver_file}",
              ".options klu bypass=1 vntol=1e-3 abstol=1e-9", ""]

    lines += ["* SUPPLIES",
              f"vrx vdd_rx 0 {vdd}",
              f"vtt vtt 0 {vdd / 2}",
              f"vtx vdd_tx 0 {vdd}",
              f"vneighbour vdd_neighbour 0 {vdd}",
              f"vtt_neighbour vtt_neighbour 0 {vdd / 2}",
              f"vcapture vdd_capture 0 {vdd}", ""]

    lines += ["* FAR END"]
    for name in ("a1", "v", "a2", "clk"):
        lines.append(pwl(sent[name], vdd, name))
        supply = "vdd_tx" if name in ("v", "clk") else "vdd_neighbour"
        enable = "enable_clk" if name == "clk" else supply
        lines.append(f"rsrc_{name} src_{name} din_{name} {SOURCE_OHM}")
        lines.append(f"xtx_{name} din_{name} {enable} near_{name} {supply} 0 tx_driver")
        lines.append(f"xbump_near_{name} near_{name} bump")
    # The clock's driver is enabled with its first bit, from a line parked at VTT, which is the clock's
    # mean. Driven from a rail at the operating point, the AC-coupled clock buffer took about 40 ns to
    # settle, and its duty cycle moved the sampling instants by up to 0.5 UI meanwhile.
    lines.append(f"venable_clk enable_clk 0 pwl(0 0 {EDGE * 1e12:g}p {vdd})")
    lines += ["", "* CHANNEL",
              "xchannel near_a1 near_v near_a2 near_clk pad_a1 pad_data pad_a2 pad_clk interposer"]
    for name in ("a1", "data", "a2", "clk"):
        lines.append(f"xbump_far_{name} pad_{name} bump")
    lines += ["* neighbours end in their own lanes' pads",
              "xpad_a1 pad_a1 vtt_neighbour vref_a1 vdd_neighbour 0 rx_pad",
              "xpad_a2 pad_a2 vtt_neighbour vref_a2 vdd_neighbour 0 rx_pad", ""]

    lines += ["* RESETS"] + resets(vdd) + [""]
    lines += ["* RECEIVER"] + receiver_instance(subcircuit_ports(receiver_file, "receiver")) + [""]

    lines.append("* CAPTURE LOADS")
    lines.append("* The loads' own supply is kept out of the energy.")
    for net in BANKS:
        lines.append(f"xload_{net} {net} 0 0 vdd_capture vdd_capture capture_load")
    lines.append("")
    lines += logic_lines(vdd)

    full = ["i(vrx)", "i(vtt)", "i(vtx)", "v(pad_data)", "v(xrx.vref)", "v(clk200)", "v(clk100)"]
    full += [f"v(xrx.xsub{k}.en)" for k in SUBLANES] + [f"v({HOLD_NODE.format(k)})" for k in SUBLANES]
    sampled = [f"v(data_{i})" for i in range(16)] + ["v(data_valid)", "v(clk_reference)"] \
        + [f"v({net})" for net in BANKS]
    lines += [".save " + " ".join(full), ".save " + " ".join(sampled), "",
              ".control"]
    if args.ui:
        lines.append(f"tran {STEP * 1e12:g}p {args.ui * UI * 1e9:.4f}n 0 {args.max_step:g}p")
    else:
        # The clock chain starts at different times at different corners and settings, so the run
        # ends a fixed time after the logic first marks a word valid, which is 49 UI before the
        # last compared bit is captured at every corner.
        lines += [f"stop when v(data_valid) > {vdd / 2:g}",
                  f"tran {STEP * 1e12:g}p {LONGEST_UI * UI * 1e9:.4f}n 0 {args.max_step:g}p",
                  f"let lane_end = time[length(time) - 1] + {VALID_TO_END_UI * UI * 1e9:.4f}n",
                  "delete all",
                  "stop when time > $&lane_end",
                  "resume"]
    lines += ["write lane_analog.raw " + " ".join(full),
              "linearize " + " ".join(sampled + ["v(clk200)", "v(clk100)"]),
              "write lane_digital.raw",
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def logic_lines(vdd):
    inputs = ["rst_n", "clk200", "clk100"] + [bank_name("a", k, i) for k in SUBLANES for i in BITS] \
        + [bank_name("b", k, i) for k in SUBLANES for i in BITS] + ["clk_reference"]
    outputs = [f"data_{i}" for i in range(16)] + ["data_valid"] + TRIMS + DELAYS + ["lvl_up", "lvl_dn", "cal"] \
        + [f"status_{i}" for i in range(8)] + RANGES + ["status_8"]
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


def replay_deck(args, digital):
    """The logic alone, fed with the bank values and clocks of the transistor run.

    Each net changes where its waveform crossed mid-rail in the transistor run, with 2 ps edges.
    After the run the banks hold and both clocks keep their period, so the logic can decide the
    last compared bits.
    """
    vdd = args.vdd
    time_axis = measure.vector(digital, "time")
    stop = time_axis[-1] + REPLAY_UI * UI
    lines = [f"* hebtime-rx lane, logic replay, corner {args.corner}", "", "* RESET", resets(vdd)[1], "",
             "* BANKS AND CLOCKS"]
    for net in BANKS + ["clk200", "clk100", "clk_reference"]:
        wave = measure.vector(digital, f"v({net})")
        level = vdd if wave[0] > vdd / 2 else 0.0
        edges = sorted([(t, vdd) for t in measure.crossings(time_axis, wave, vdd / 2, rising=True)]
                       + [(t, 0.0) for t in measure.crossings(time_axis, wave, vdd / 2, rising=False)])
        if net.startswith("clk"):
            edges += continued_clock(edges, stop)
        points = [(0.0, level)]
        for moment, value in edges:
            points += [(moment - 1e-12, vdd - value), (moment + 1e-12, value)]
        lines.append(pwl_source(f"v{net}", net, points))
    lines.append("")
    lines += logic_lines(vdd)
    saved = [f"v(data_{i})" for i in range(16)] + ["v(data_valid)", "v(clk100)"]
    lines += [".control",
              f"tran 10p {stop * 1e9:.4f}n 0 200p",
              "linearize " + " ".join(saved),
              "write lane_words.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def continued_clock(edges, stop):
    """Edges of a clock after its last recorded one, at its median period and high time, up to stop."""
    high_level = max(value for _, value in edges)
    rises = np.array([t for t, value in edges if value > 0])
    falls = np.array([t for t, value in edges if value == 0])
    if rises.size < 3 or falls.size < 3:
        raise LaneError("the transistor run has too few clock edges to continue the clock")
    period = float(np.median(np.diff(rises)))
    high = float(np.median([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]))
    more = [] if falls[-1] > rises[-1] else [(rises[-1] + high, 0.0)]
    rise = rises[-1] + period
    while rise + high < stop:
        more += [(rise, high_level), (rise + high, 0.0)]
        rise += period
    return more


# RUN

def simulate(directory, deck_name, text, minutes, outputs):
    # XSPICE devices would tighten trtol to 1 for the whole deck, which costs a fifth more steps
    # with no gain in the analog blocks, so the analog default of 7 is kept.
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset skywaterpdk\nset num_threads=1\nset xtrtol=7\n")
    deck_file = directory / deck_name
    deck_file.write_text(text)
    for stale in outputs:
        (directory / stale).unlink(missing_ok=True)
    log = deck_file.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck_file)], cwd=directory, stdout=handle,
                                   stderr=subprocess.STDOUT)
        done = wait_reaped(process, minutes * 60, 1)
    if done is None:
        raise LaneError(f"ngspice ran past {minutes} minutes; see {log}")
    returncode, usage = done
    output = log.read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if re.search(r"^\s*error|%fatal|timestep too small|no such vector|could not find", line, re.I)]
    if returncode != 0 or trouble:
        detail = "; ".join(trouble[:3]) or output.strip()[-300:]
        raise LaneError(f"ngspice failed (exit {returncode}): {detail}; see {log}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"lane: {deck_name} took {cpu:.0f} CPU-s and {usage.ru_maxrss / 1024:.0f} MB", file=sys.stderr)
    return cpu, usage.ru_maxrss / 1024


# MEASUREMENT

HOLD_NODE = "xrx.xsub{}.xvtc.track_in"   # the VTC's input switch opens as this gate falls


def sampling_instants(analog, vdd):
    """Each sub-lane's hold: the fall of its VTC's track-switch gate that follows a rise of en."""
    time_axis = measure.vector(analog, "time")
    instants = []
    for k in SUBLANES:
        rises = measure.crossings(time_axis, measure.vector(analog, f"v(xrx.xsub{k}.en)"), vdd / 2)
        holds = measure.crossings(time_axis, measure.vector(analog, f"v({HOLD_NODE.format(k)})"), vdd / 2,
                                  rising=False)
        for rise in rises[rises > RESET_RELEASE]:
            following = holds[(holds > rise) & (holds < rise + UI / 2)]
            if not following.size:
                if rise > time_axis[-1] - UI / 2:
                    continue
                raise LaneError(f"sub-lane {k}: the VTC did not hold within half a UI of en rising at "
                                f"{rise * 1e9:.3f} ns")
            instants.append((float(following[0]), k))
    instants.sort()
    return instants


def write_eye(directory, analog, instants, sent_victim):
    time_axis = measure.vector(analog, "time")
    pad = measure.vector(analog, "v(pad_data)")
    vref = measure.vector(analog, "v(xrx.vref)")
    moments = np.array([t for t, _ in instants])
    differential = np.interp(moments, time_axis, pad - vref)
    decisions = (differential > 0).astype(np.int8)
    eye = measure.align(decisions, sent_victim, skip=8, max_lag=MAX_LAG)
    with open(directory / "lane_eye.csv", "w") as handle:
        handle.write("# generated by benches/lane.py: pad voltage less vref at each sampling instant\n")
        handle.write("time_ns,sublane,pad_mv,sent_bit\n")
        for j, ((moment, sublane), value) in enumerate(zip(instants, differential)):
            index = j + eye.lag
            if j >= 8 and index < len(sent_victim):
                handle.write(f"{moment * 1e9:.4f},{sublane},{value * 1e3:.2f},{sent_victim[index]}\n")
    return eye, differential


def model_agreement(model, lane_settings, sent_victim, result, eye, instants, differential):
    """Model eye height against the transistors' over the compared bits, at each bit's sub-lane and threshold."""
    sys.path.insert(0, str(ROOT))
    from model.frontend import FrontEnd
    frontend = FrontEnd.load(model["frontend"])
    indices = np.arange(result.first_sent, result.first_sent + result.compared)
    positions = indices - eye.lag
    if positions.min() < 0 or positions.max() >= len(instants):
        raise LaneError("the compared bits lie outside the sampling instants of the run")
    sublanes = np.array([instants[j][1] for j in positions])
    boundaries = {k: frontend.boundaries_mv(k, range_=lane_settings["range"][k], trim=lane_settings["trim"][k])
                  for k in SUBLANES}
    thresholds = measure.bit_thresholds_mv(sent_victim, indices, sublanes, lane_settings["threshold"], boundaries)
    model_mv = np.empty(indices.size)
    for k in SUBLANES:
        chosen = sublanes == k
        model_mv[chosen] = frontend.sampled_mv(indices[chosen], delay=lane_settings["delay"], sublane=k)
    return measure.eye_height_error_pct(differential[positions] * 1e3, model_mv, sent_victim[indices], thresholds)


def step_check(args, header, netlist, standins, sent):
    """The start of the lane at the largest step and at half of it: codes, sampling instants and clk200 compared."""
    stop = RESET_RELEASE + (8 + STEP_SEGMENT_UI) * UI
    runs = []
    for step in (args.max_step, args.max_step / 2):
        run = copy.copy(args)
        run.max_step = step
        run.ui = int(np.ceil(stop / UI)) + CAPTURE_LATENCY_UI
        run.dir = args.dir / f"step_{step:g}ps"
        run.dir.mkdir(exist_ok=True)
        shutil.copyfile(DEFAULT_SETTINGS, run.dir / SETTINGS_NAME)
        text = deck(run, header, netlist, standins, channel(run.dir), capture_cell(run.dir),
                    ROOT / "circuits" / "receiver.spice", sent)
        runs.append((run, text))
    with ThreadPoolExecutor(len(runs)) as pool:
        usage = list(pool.map(lambda item: simulate(item[0].dir, "lane.sp", item[1], args.minutes,
                                                    ["lane_analog.raw", "lane_digital.raw"]), runs))

    figures = compare_steps([run.dir for run, _ in runs], args.vdd)
    figures["step_cpu_s"] = sum(cpu for cpu, _ in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def compare_steps(folders, vdd):
    """Codes at every capture, sampling instants and clk200 edges of a run at the largest step and one at half of it."""
    start = RESET_RELEASE + 8 * UI
    stop = start + STEP_SEGMENT_UI * UI
    results = []
    for folder in folders:
        analog = measure.read_raw(folder / "lane_analog.raw")
        digital = measure.read_raw(folder / "lane_digital.raw")
        instants = np.array([t for t, _ in sampling_instants(analog, vdd)])
        clock = measure.crossings(measure.vector(analog, "time"), measure.vector(analog, "v(clk200)"), vdd / 2)
        bank = {b: [[measure.vector(digital, f"v({bank_name(b, k, i)})") for i in BITS] for k in SUBLANES]
                for b in "ab"}
        captures, codes = measure.bank_codes(measure.vector(digital, "time"), bank["a"], bank["b"],
                                             measure.vector(digital, "v(clk200)"), vdd)
        kept = (captures > start + 3 * UI) & (captures < stop + CAPTURE_LATENCY_UI * UI - UI)
        results.append({"instants": instants[(instants > start) & (instants < stop)],
                        "clock": clock[(clock > start) & (clock < stop)],
                        "captures": captures, "codes": codes, "kept": kept})

    # Captures pair by time, so one near an end of the window can't shift the comparison.
    full, half = results
    paired = [int(np.argmin(np.abs(half["captures"] - moment))) for moment in full["captures"][full["kept"]]]
    if not paired or np.max(np.abs(half["captures"][paired] - full["captures"][full["kept"]])) > UI / 2:
        raise LaneError("the bank captures of the two steps don't pair up")
    compared = full["codes"][full["kept"]]
    differing = int(np.count_nonzero(compared != half["codes"][paired]))

    def shift(name):
        return 1e12 * max(measure.nearest_shift(full[name], half[name]), measure.nearest_shift(half[name], full[name]))

    return {"step_segment_ui": STEP_SEGMENT_UI,
            "step_codes_compared": compared.size,
            "step_codes_differing": differing,
            "step_instant_shift_ps": shift("instants"),
            "step_clk200_shift_ps": shift("clock")}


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
    if not COSIM_LIBRARY.exists():
        raise LaneError(f"{COSIM_LIBRARY.relative_to(ROOT)} is missing: build it with benches/cosim/build.sh")
    print(f"stand-ins: {', '.join(standins) if standins else 'none'}", file=sys.stderr)

    # The lane rows hold transistors, so a sign-off run with any stand-in must not pass.
    if standins and "SIGNOFF_DIR" in os.environ:
        raise LaneError(f"{', '.join(standins)} would run as stand-ins, but the lane rows need transistors: "
                        f"the bench must list every leaf cell")

    bits = max(args.ui or 0, LONGEST_UI) + REPLAY_UI + 8
    sent = {name: measure.prbs15(seed, bits) for name, seed in SEEDS.items()}
    sent["clk"] = np.arange(bits, dtype=np.int8) % 2

    netlist = Path(args.netlist).resolve()
    replaced = sorted(forced & present)
    if replaced:
        netlist = without_cells(netlist, replaced, args.dir)
    if args.step_check:
        step_check(args, header, netlist, standins, sent)
        return

    cpu, memory = 0.0, 0.0
    if args.measure_only:
        lane_settings, model = measure.read_settings(args.dir / SETTINGS_NAME), None
    else:
        lane_settings, model = settings(args)
        text = deck(args, header, netlist, standins, channel(args.dir), capture_cell(args.dir),
                    ROOT / "circuits" / "receiver.spice", sent)
        cpu, memory = simulate(args.dir, "lane.sp", text, args.minutes, ["lane_analog.raw", "lane_digital.raw"])

    analog = measure.read_raw(args.dir / "lane_analog.raw")
    in_run = measure.read_raw(args.dir / "lane_digital.raw")
    time_axis = measure.vector(analog, "time")
    if args.ui and time_axis[-1] < args.ui * UI * 0.999:
        raise LaneError(f"the run stopped at {time_axis[-1] * 1e9:.2f} ns")
    if not args.ui and time_axis[-1] > LONGEST_UI * UI * 0.999:
        raise LaneError(f"the logic marked no word valid within {LONGEST_UI} UI")

    if not args.measure_only:
        replay_cpu, replay_memory = simulate(args.dir, "lane_replay.sp", replay_deck(args, in_run), args.minutes,
                                             ["lane_words.raw"])
        cpu, memory = cpu + replay_cpu, max(memory, replay_memory)
    words = measure.read_raw(args.dir / "lane_words.raw")

    # DECISIONS AND ENERGY
    vdd = args.vdd
    clock_start = measure.crossings(time_axis, measure.vector(analog, "v(clk200)"), vdd / 2)
    if not clock_start.size:
        raise LaneError("clk200 never started")
    settled_ui = int(np.ceil(clock_start[0] / UI)) + SETTLED_UI
    figures, result = measure.lane_figures(analog, words, sent, vdd=vdd, ui=UI, count=COMPARED_BITS,
                                           max_lag=MAX_LAG, latency_ui=CAPTURE_LATENCY_UI,
                                           settled_ui=settled_ui)
    print(f"lane: {result.message()}", file=sys.stderr)
    if result.error_positions:
        print(f"lane: errors at received bits {result.error_positions[:20]}", file=sys.stderr)
    agreed = measure.replay_agrees(in_run, words, vdd)
    print(f"lane: the replay repeats the {agreed} words that the logic decided inside the transistor run",
          file=sys.stderr)

    # EYE
    instants = sampling_instants(analog, vdd)
    eye, differential = write_eye(args.dir, analog, instants, sent["v"])
    pad = measure.vector(analog, "v(pad_data)") - measure.vector(analog, "v(xrx.vref)")
    edges = np.concatenate([measure.crossings(time_axis, pad, 0.0, rising) for rising in (True, False)])
    edges = edges[edges > RESET_RELEASE]
    moments = np.array([t for t, _ in instants])
    if edges.size and moments.size:
        phase = (measure.folded_phase(moments, UI) - measure.folded_phase(edges, UI)) % 1.0
        print(f"lane: sampling point {phase:.2f} UI after the data transitions at the pad", file=sys.stderr)
    if eye.aligned:
        labels = sent["v"][np.arange(8, len(instants)) + eye.lag]
        height = measure.sampled_eye(differential[8:], labels)
        print(f"lane: sampled eye at the VTC input {height * 1e3:.1f} mV high, without the DFE", file=sys.stderr)
    if model is not None:
        if not eye.aligned:
            raise LaneError(f"the sampled pad voltages can't be matched to the sent bits: {eye.message()}")
        error_pct, transistor_mv, model_mv = model_agreement(model, lane_settings, sent["v"], result, eye,
                                                             instants, differential)
        print(f"lane: eye height after the DFE {transistor_mv:.1f} mV on transistors, {model_mv:.1f} mV in the model",
              file=sys.stderr)
        figures["eye_height_error_pct"] = error_pct

    figures.update({"ui_simulated": time_axis[-1] / UI, "standin_blocks": len(standins)})
    if not args.measure_only:
        figures.update({"cpu_s": cpu, "peak_memory_mb": memory})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lane: {time.time() - started:.0f} s in all", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError) as error:
        fail(str(error))
