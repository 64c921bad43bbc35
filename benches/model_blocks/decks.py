import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import BlockError

UI = 625e-12
PERIOD = 2 * UI
CONVERSION = 4 * UI
FIRST_SAMPLE = 1.5e-9
EDGE = 50e-12
CONTROL_EDGE = 100e-12
SOURCE_OHM = 80          # the line seen from the pad, as in the clock buffer bench
BUMP_FF = 50
CONTROL_OHM = 1000       # a logic output driving a control pin
SPICEINIT = "set ngbehavior=hsa\nset skywaterpdk\nset num_threads=1\n"

RANGES = 4
WARMUP = 2
CURVE_MV = [-100, -70, -48, -30, -14, 0, 14, 30, 50, 75, 110, 160, 220]   # dense where the lead bends
TRIM_INPUTS_MV = {0: [30, 110], 15: [-20, 30], 31: [-60, 0]}                 # around each code's boundaries
TRIM_CENTRE = 16
NOISE_POINTS = 10        # a decade; 20 gave the same integrated noise within 0.4 %
SHIFT_MV = 120           # nominal size of lvl_up and lvl_dn
SHIFT_SPAN_MV = [-88, -61, -33, -6, 21, 49, 76]    # off the 15 mV code grid, to spread the arbiter margins
INPUT_LIMIT_MV = (-350, 450)   # inputs that the pad's source can put across the pad and vref

CLOCK_SWING = 0.27       # at the source, about 300 mV pp at the pad
CLOCK_START = 1.0e-9
RESET_RELEASE = 2.0e-9
# Every fixed line is driven for ten periods and then flushed. A line's latency reaches 4.1 periods at
# ss_125C_1v71 (code 63), so its stage delays come from the last periods driven, long after its first
# edge has left it, and the edges counted over the whole run show whether it passes the clock.
DRIVEN_PERIODS = 10
MEASURED_PERIODS = 3     # the last ones driven, averaged into the stage delays
LATENCY_ALLOWANCE = 7.0e-9
LINE_STOP = CLOCK_START + DRIVEN_PERIODS * PERIOD + LATENCY_ALLOWANCE
LANE_STOP = 10.5e-9
LANE_PERIODS = int(round((LANE_STOP - CLOCK_START) / PERIOD)) + 1
LINES = {"c0": 0, "c16": 16, "c48": 48, "c63": 63, "carry": None}
# Each line holds about 0.8 GB in ngspice, mostly the kit's model cards copied per transistor, so the
# fixed lines run as two decks.
LINE_DECKS = (("c0", "c16", "carry"), ("c48", "c63"))
SLEW_LINE = "c0"         # gives the buffer and stage slews for the jitter
FAR_END_OHM = 50         # the lane bench's far-end source into tx_driver
FAR_END_EDGE = 50e-12
HOLDS_FROM = 4.5e-9      # holds in the lane path count from here, two clock periods after the reset release
CARRY_FROM, CARRY_TO = 31, 32
CARRY_AT = CLOCK_START + 2.25 * PERIOD     # in a high phase, so the line's latches take it at the next low

RAMP_NODES = ("ramp_in", "ramp_ref", "held_in", "held_ref")   # saved for the ramps' timing

SUBLANE = Path(__file__).resolve().parents[2] / "circuits" / "sublane.spice"


class DeckError(Exception):
    pass


# CELLS

def cell_ports(netlist):
    text = Path(netlist).read_text()
    ports = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)((?:[^\n]*\n\+)*[^\n]*)", text, re.I | re.M):
        fields = match.group(2).replace("\n+", " ").split()
        ports[match.group(1).lower()] = [f.lower() for f in fields if "=" not in f]
    return ports


def instance(name, cell, ports, nets):
    if cell not in ports:
        raise DeckError(f"the netlist has no cell {cell}")
    missing = [p for p in ports[cell] if p not in nets]
    if missing:
        raise DeckError(f"{cell} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} " + " ".join(nets[p] for p in ports[cell]) + f" {cell}"


def node_exists(netlist, cell, node):
    text = Path(netlist).read_text()
    body = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends", text, re.I | re.M | re.S)
    return bool(body and re.search(rf"\s{re.escape(node)}\s", body.group(0)))


def sublane_wires():
    """The estimated wire loads of the sub-lane parent, as lines for a chain that stands in for it."""
    try:
        text = SUBLANE.read_text()
    except OSError as error:
        raise DeckError(f"the sub-lane's wire loads can't be read: {error}")
    wires = re.findall(r"^\s*(cwire_\S+\s+\S+\s+vss\s+\S+)", text, re.I | re.M)
    if not wires:
        raise DeckError(f"{SUBLANE} has no cwire_ loads")
    return wires


def prologue(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


BENCH_CELLS = """* BENCH CELLS
* Two-inverter driver for bench clocks, as a logic clock buffer would drive them
.subckt bench_driver a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends bench_driver

* Gate load standing in for the inputs of a next stage
.subckt gate_load in vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gate_load

* D side of a bank flip-flop: pass gate and first inverter, open or shut
.subckt bank_input d gn gp vdd vss
xpn d gn x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp d gp x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bank_input
"""


def chain_cell(ports):
    """One sub-lane's conversion chain with its timing generator and the loads of its banks."""
    nets = {"vin": "vin", "vref": "vref", "clk": "en", "cal": "cal", "lvl_up": "up", "lvl_dn": "dn",
            "start": "start", "stop": "stop", "vdd": "vdd", "vss": "vss"}
    nets.update({f"trim{j}": f"t{j}" for j in range(5)})
    nets.update({f"range{j}": f"r{j}" for j in range(2)})
    lines = ["* CONVERSION CHAIN",
             "* vtc, time_amp, tdc and timing_gen as in the sub-lane, with its wire loads. Each code bit",
             "* drives the D side of two bank flip-flops, one bank open and one shut.",
             ".subckt model_chain vin vref phase_k phase_k1 sel_in cal t0 t1 t2 t3 t4 r0 r1 up dn sel_out vdd vss",
             instance("xvtc", "vtc", ports, nets),
             instance("xta", "time_amp", ports, {"start_in": "start", "stop_in": "stop", "en": "en",
                                                  "start_out": "start_amp", "stop_out": "stop_amp",
                                                  "vdd": "vdd", "vss": "vss"}),
             instance("xtdc", "tdc", ports, {"start": "start_amp", "stop": "stop_amp", "rst": "rst",
                                             **{f"q{k}": f"q{k}" for k in range(7)}, "vdd": "vdd", "vss": "vss"}),
             instance("xtiming", "timing_gen", ports, {"phase_k": "phase_k", "phase_k1": "phase_k1",
                                                       "sel_in": "sel_in", "en": "en", "rst": "rst",
                                                       "clk_a": "clk_a", "clk_b": "clk_b", "sel_out": "sel_out",
                                                       "vdd": "vdd", "vss": "vss"})]
    for k in range(7):
        lines.append(f"xbank_a{k} q{k} vdd vss vdd vss bank_input")
        lines.append(f"xbank_b{k} q{k} vss vdd vdd vss bank_input")
    lines += ["xclock_a clk_a vdd vss gate_load wn=2.94 wp=5.88",
              "xclock_b clk_b vdd vss gate_load wn=2.94 wp=5.88"]
    lines += sublane_wires()
    lines.append(".ends model_chain")
    return lines


def light_chain_cell(ports):
    """The chain without the TDC's lines: the time amplifier drives only the TDC's two input cells,
    which are its whole load, so the VTC lead is the same and the run costs less than half."""
    nets = {"vin": "vin", "vref": "vref", "clk": "en", "cal": "cal", "lvl_up": "up", "lvl_dn": "dn",
            "start": "start", "stop": "stop", "vdd": "vdd", "vss": "vss"}
    nets.update({f"trim{j}": f"t{j}" for j in range(5)})
    nets.update({f"range{j}": f"r{j}" for j in range(2)})
    for cell in ("tdc_head", "tdc_gate"):
        if cell not in ports:
            raise DeckError(f"the netlist has no {cell}, the TDC input cell that loads the time amplifier")
    return (["* LIGHT CONVERSION CHAIN",
            ".subckt light_chain vin vref phase_k phase_k1 sel_in cal t0 t1 t2 t3 t4 r0 r1 up dn sel_out vdd vss",
            instance("xvtc", "vtc", ports, nets),
            instance("xta", "time_amp", ports, {"start_in": "start", "stop_in": "stop", "en": "en",
                                                 "start_out": "start_amp", "stop_out": "stop_amp",
                                                 "vdd": "vdd", "vss": "vss"}),
            instance("xhead", "tdc_head", ports, {"in": "start_amp", "out": "head_out", "vdd": "vdd", "vss": "vss"}),
            instance("xgate", "tdc_gate", ports, {"in": "stop_amp", "rstb": "vdd", "out": "gate_out", "vdd": "vdd",
                                                  "vss": "vss"}),
            instance("xtiming", "timing_gen", ports, {"phase_k": "phase_k", "phase_k1": "phase_k1",
                                                      "sel_in": "sel_in", "en": "en", "rst": "rst",
                                                      "clk_a": "clk_a", "clk_b": "clk_b", "sel_out": "sel_out",
                                                      "vdd": "vdd", "vss": "vss"}),
            "xclock_a clk_a vdd vss gate_load wn=2.94 wp=5.88",
            "xclock_b clk_b vdd vss gate_load wn=2.94 wp=5.88",
            "xreset rst vdd vss gate_load wn=7.9 wp=15.8"]
            + [line for line in sublane_wires() if not re.match(r"cwire_q\d", line)]
            + [".ends light_chain"])


def pwl(name, plus, minus, points, ohm=None, target=None):
    """A piecewise-linear source, optionally behind a series resistor onto target."""
    text = [f"v{name} {plus} {minus} pwl("]
    for k in range(0, len(points), 6):
        text.append("+ " + " ".join(f"{t * 1e12:.1f}p {v:.5g}" for t, v in points[k:k + 6]))
    text.append("+ )")
    if ohm is not None:
        text.append(f"r{name} {plus} {target} {ohm}")
    return text


def steps(levels, moments, edge):
    """PWL points for a signal that takes levels[i] from moments[i] on, with the given edge."""
    points = [(0.0, levels[0])]
    for level, moment in zip(levels[1:], moments[1:]):
        if level != points[-1][1]:
            points.append((moment - edge / 2, points[-1][1]))
            points.append((moment + edge / 2, level))
    return points


# CONVERSION CURVES

@dataclass
class Slot:
    tag: str
    vin_mv: float
    range_: int
    trim: int = TRIM_CENTRE
    up: bool = False
    down: bool = False
    cal: bool = False


def cal_slots(range_, trim):
    """A conversion in cal mode, after one at the same setting, as calibration holds cal over many words."""
    return [Slot("settle", 0.0, range_, trim, cal=True), Slot("cal", 0.0, range_, trim, cal=True)]


def curve_schedule():
    """Every range in turn: one settling conversion, the sweep at trim 16, two inputs at each other trim,
    and a conversion in cal mode at trim 16.

    Each trim conversion follows one at its own input and code, because a conversion keeps part of the
    input before it and the trim points jump by up to 240 mV.
    """
    slots = [Slot("warmup", 0.0, 0) for _ in range(WARMUP)]
    for r in range(RANGES):
        slots.append(Slot("settle", 0.0, r))
        slots += [Slot("curve", v, r) for v in CURVE_MV]
        for t, inputs in TRIM_INPUTS_MV.items():
            for v in inputs:
                slots += [Slot("settle", v, r, t), Slot("trim", v, r, t)]
        slots += cal_slots(r, TRIM_CENTRE)
    return slots


def shift_schedule(range_, zero_mv, dither_mv, cal_trim=None):
    """Both level shifts at one range, each swept around where it should bring the boundaries, then
    unshifted inputs that spread the lead over the TDC's stages, so that its thresholds are placed finely,
    with a conversion in cal mode at cal_trim among them (none at trim 16, which the curves already hold).

    An input past INPUT_LIMIT_MV stops the bench, because clamped inputs repeat and the shifted curve
    then has no inverse.
    """
    low, high = INPUT_LIMIT_MV
    sweeps = {"up": [zero_mv + SHIFT_MV + v for v in SHIFT_SPAN_MV],
              "down": [zero_mv - SHIFT_MV - v + 7 for v in SHIFT_SPAN_MV]}
    for tag, inputs in sweeps.items():
        pin = "lvl_up" if tag == "up" else "lvl_dn"
        if min(inputs) < low or max(inputs) > high:
            raise BlockError(f"range {range_}: the {pin} sweep around the sign boundary at {zero_mv:.1f} mV needs "
                             f"inputs from {min(inputs):.0f} to {max(inputs):.0f} mV, past the bench's input limits "
                             f"of {low} and +{high} mV")
    outside = [v for v in dither_mv if not low <= v <= high]
    if outside:
        raise BlockError(f"range {range_}: the conversions that spread the lead over the TDC need inputs up to "
                         f"{max(outside, key=abs):.0f} mV, past the bench's input limits of {low} and +{high} mV")

    slots = [Slot("warmup", 0.0, range_) for _ in range(WARMUP)]
    slots += [Slot("up", v, range_, up=True) for v in sweeps["up"]]
    slots += [Slot("down", v, range_, down=True) for v in sweeps["down"]]
    dithers = [Slot("dither", v, range_) for v in dither_mv]
    if cal_trim is not None and cal_trim != TRIM_CENTRE:
        # after the dither nearest zero input, because at ss a conversion keeps about a sixth of the
        # input before it and the settling conversion takes up only the first step
        nearest = min(range(len(dithers)), key=lambda k: abs(dithers[k].vin_mv)) if dithers else -1
        dithers[nearest + 1:nearest + 1] = cal_slots(range_, int(cal_trim))
    return slots + dithers


def pad_deck(header, netlist, vdd, corner):
    """The data pad alone at two source levels, to place the pad's inputs against vref."""
    ports = cell_ports(netlist)
    vtt = vdd / 2
    lines = prologue(f"* data pad against its source, corner {corner}", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vdata source 0 {vtt}", f"rsource source pad {SOURCE_OHM}",
              instance("xpad", "rx_pad", ports, {"pad": "pad", "vtt": "vtt", "vref": "vref", "vdd": "vdd",
                                                 "vss": "0"}),
              "", ".control", f"dc vdata {vtt - 0.1:.4f} {vtt + 0.1:.4f} 0.2",
              "let input = v(pad) - v(vref)",
              "let pad_gain = (input[1] - input[0]) / 0.2",
              f"let pad_zero = {vtt - 0.1:.4f} - input[0] / pad_gain",
              "echo pad_gain = $&pad_gain", "echo pad_zero = $&pad_zero", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampling_edge(conversion):
    return FIRST_SAMPLE + CONVERSION * conversion


def conversion_deck(header, netlist, vdd, corner, schedule, light, pad):
    """One chain on the data pad and rx_pad's vref, converting once every four UI as sub-lane 0 does.
    pad holds the source level that puts the pad at vref and the pad's swing over the source's."""
    ports = cell_ports(netlist)
    count = len(schedule)
    stop = sampling_edge(count) + UI
    vtt = vdd / 2

    lines = prologue(f"* conversion curves of one chain, corner {corner}", header, netlist)
    lines += BENCH_CELLS.splitlines() + [""] + (light_chain_cell(ports) if light else chain_cell(ports)) + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vbench vbench 0 {vdd}", ""]

    zero, gain = pad
    levels = [zero] + [zero + slot.vin_mv * 1e-3 / gain for slot in schedule]
    moments = [0.0] + [sampling_edge(n) - UI / 2 for n in range(count)]
    lines += ["* DATA PAD", "* Each input arrives half a UI before its sampling edge, as a data transition would."]
    lines += pwl("data", "source", "0", steps(levels, moments, EDGE), SOURCE_OHM, "pad")
    lines += [f"cbump pad 0 {BUMP_FF}f",
              instance("xpad", "rx_pad", ports, {"pad": "pad", "vtt": "vtt", "vref": "vref", "vdd": "vdd",
                                                 "vss": "0"}),
              "cwire_pad pad 0 30f", "cwire_vref vref 0 30f", ""]

    lines += ["* PHASES", "* Phases 0 and 1 at 400 MHz, one UI apart and high for two UI, through bench drivers"]
    for k in range(2):
        delay = FIRST_SAMPLE + k * UI
        lines += [f"vphase{k} phase_source{k} 0 pulse(0 {vdd} {delay * 1e9:.4f}n 40p 40p "
                  f"{(2 * UI - 40e-12) * 1e9:.4f}n {CONVERSION * 1e9:.4f}n)",
                  f"xphase{k} phase_source{k} p{k} vbench 0 bench_driver", f"cwire_p{k} p{k} 0 20f"]
    lines += [f"vclk200 clk200_source 0 pulse(0 {vdd} {FIRST_SAMPLE * 1e9:.4f}n 40p 40p "
              f"{(CONVERSION - 40e-12) * 1e9:.4f}n {2 * CONVERSION * 1e9:.4f}n)",
              "xclk200 clk200_source clk200 vbench 0 bench_driver", ""]

    lines += ["* CONTROLS", "* Each setting changes early in the tracking UI before the conversion that uses it."]
    change = [sampling_edge(n) - 0.8 * UI for n in range(count)]
    controls = {f"t{j}": [vdd * (s.trim >> j & 1) for s in schedule] for j in range(5)}
    controls.update({f"r{j}": [vdd * (s.range_ >> j & 1) for s in schedule] for j in range(2)})
    controls["up"] = [vdd * s.up for s in schedule]
    controls["dn"] = [vdd * s.down for s in schedule]
    controls["cal"] = [vdd * s.cal for s in schedule]
    for net, values in controls.items():
        lines += pwl(f"set_{net}", f"drive_{net}", "0", steps(values, change, CONTROL_EDGE), CONTROL_OHM, net)
    lines += ["",
              "* CHAIN", "x0 pad vref p0 p1 clk200 cal t0 t1 t2 t3 t4 r0 r1 up dn sel vdd 0 "
              + ("light_chain" if light else "model_chain"), ""]

    saved = ["v(pad)", "v(vref)", "v(p0)", "v(p1)"]
    saved += [f"v(x0.{net})" for net in ("start", "stop", "start_amp", "stop_amp", "clk_a", "clk_b", "en")]
    saved.append("v(x0.xvtc.track_in)")
    if any(slot.cal for slot in schedule):
        if not node_exists(netlist, "vtc", "track_cal"):
            raise DeckError("the vtc has no node track_cal, whose fall holds the input in cal mode")
        saved.append("v(x0.xvtc.track_cal)")
    saved += [f"v(x0.xvtc.{node})" for node in RAMP_NODES if node_exists(netlist, "vtc", node)]
    if not light:
        saved += [f"v(x0.q{j})" for j in range(7)]
    if not light and all(node_exists(netlist, "tdc", f"{line}{j}") for line in "sf" for j in range(7)):
        saved += [f"v(x0.xtdc.{line}{j})" for line in "sf" for j in range(7)]
    if not light:
        saved += [f"v(x0.xta.{node})" for node, _ in amplifier_stages(netlist)]
        saved += [f"v(x0.xtdc.{sign_arbiter(netlist)}.{node})" for node in ("a", "b")]
    lines += [".save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    # Device bypass moved the TDC thresholds by at most 0.2 ps of lead, inside their own bracket,
    # and saves a third of the run.
    # At ff_n40C_1v89 dynamic gmin stepping fails on these decks and ngspice's fallback returns a state
    # with the VTC's bias near ground, from which the first conversions run on a starved tail. Source
    # stepping, reached through the longer gmin schedule, finds the true operating point.
    lines += [".options klu bypass=1 trtol=1 gminsteps=200", "", ".control",
              f"tran 10p {stop * 1e9:.4f}n 0 50p", "write conversion.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NOISE

RESET_NODES = (("start_reset", "x0.xvtc.ramp_in"), ("stop_reset", "x0.xvtc.ramp_ref"))


def noise_decks(header, netlist, vdd, corner, stage_cells):
    """Track-mode noise at the hold capacitors, and the clock buffer and one delay stage at their crossings.

    The chain and the clock parts run as two decks. Together, every operating point of the fast corner
    needed gmin stepping and the deck took 92 CPU-s, apart 11 CPU-s, with the same noise to 0.01 %.
    """
    ports = cell_ports(netlist)
    vtt = vdd / 2
    supplies = ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", ""]

    data = prologue(f"* front-end noise at the operating point, corner {corner}", header, netlist)
    data += BENCH_CELLS.splitlines() + [""] + chain_cell(ports) + [""] + supplies
    data += ["* DATA SIDE", "* The phases are low, so the chain tracks and the hold capacitors follow the pad.",
             f"vdata source 0 dc {vtt} ac 1", f"rsource source pad {SOURCE_OHM}", f"cbump pad 0 {BUMP_FF}f",
             instance("xpad", "rx_pad", ports, {"pad": "pad", "vtt": "vtt", "vref": "vref", "vdd": "vdd",
                                                "vss": "0"}),
             "cwire_pad pad 0 30f", "cwire_vref vref 0 30f",
             "* trim 16, range 0, no level shift, cal off",
             "x0 pad vref 0 0 0 0 0 0 0 0 vdd 0 0 0 0 sel0 vdd 0 model_chain", ""]
    data += [".control", "ac lin 1 10meg 10meg",
             "let track_gain = mag(v(x0.xvtc.held_in) - v(x0.xvtc.held_ref)) / mag(v(pad) - v(vref))",
             "print track_gain",
             f"noise v(x0.xvtc.held_in, x0.xvtc.held_ref) vdata dec {NOISE_POINTS} 1meg 100g",
             "setplot noise1", "write noise_held.raw onoise_spectrum"]
    # The precharged ramps carry their reset noise into the conversion when the precharge opens.
    for number, (name, node) in enumerate(RESET_NODES, 1):
        data += [f"noise v({node}) vdata dec {NOISE_POINTS} 1meg 100g", f"setplot noise{2 * number + 1}",
                 f"write noise_{name}.raw onoise_spectrum"]
    data += [".endc", ".end"]

    clock = prologue(f"* clock-path noise at the operating point, corner {corner}", header, netlist)
    clock += supplies
    clock += ["* CLOCK BUFFER", "* AC-coupled and self-biased, so its operating point sits at its crossing.",
              f"vclock clock_source 0 dc {vtt} ac 1", f"rclock clock_source pad_clk {SOURCE_OHM}",
              f"cbump_clk pad_clk 0 {BUMP_FF}f",
              instance("xpad_clk", "rx_pad", ports, {"pad": "pad_clk", "vtt": "vtt", "vref": "vref_clk",
                                                     "vdd": "vdd", "vss": "0"}),
              instance("xbuffer", "clk_rx_buffer", ports, {"in": "pad_clk", "out": "buffered", "vdd": "vdd",
                                                           "vss": "0"}),
              "cwire_buffered buffered 0 5f",
              instance("xline", "clk_delay", ports, {"in": "buffered", **{f"d{j}": "0" for j in range(6)},
                                                     "out": "delayed", "vdd": "vdd", "vss": "0"}), ""]
    if stage_cells:
        clock += ["* ONE DELAY STAGE",
                  "* Held at its own trip point by a 1 Gohm bench resistor, with its input grounded for AC,",
                  "* and loaded as in the line: the next stage, one load cell switched in, one out, and wire.",
                  "xstage stage_in stage_out vdd 0 clk_delay_inv",
                  "rbias stage_out stage_in 1g", "cbias stage_in 0 1n",
                  "xnext stage_out next_out vdd 0 clk_delay_inv",
                  "xtap_on stage_out 0 0 vdd vdd 0 clk_delay_tap",
                  "xtap_off stage_out vdd vdd vdd vdd 0 clk_delay_tap",
                  "cwire_stage stage_out 0 1.5f", ""]
    clock += [".control", f"noise v(xbuffer.o2) vclock dec {NOISE_POINTS} 1meg 100g", "setplot noise1",
              "write noise_buffer.raw onoise_spectrum"]
    if stage_cells:
        clock += [f"noise v(stage_out) vclock dec {NOISE_POINTS} 1meg 100g", "setplot noise3",
                  "write noise_stage.raw onoise_spectrum"]
    clock += [".endc", ".end"]
    return "\n".join(data) + "\n", "\n".join(clock) + "\n"


# The first falling stage of each line has its own cell for its reset, with the pull-downs of the others.
STAGE_CELLS = {"time_amp_first": "fall", "time_amp_fall": "fall", "time_amp_rise": "rise"}


def amplifier_instances(netlist):
    """Input node, output node and cell of each stage instance in the time_amp subcircuit, in order."""
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+time_amp\s(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise DeckError("the netlist has no time_amp")
    found = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[0].lower().startswith("x") and fields[-1].lower() in STAGE_CELLS:
            found.append((fields[1].lower(), fields[2].lower(), fields[-1].lower()))
    return found


def amplifier_stages(netlist):
    """Output node and kind (fall or rise) of each stage of the time amplifier's start and stop lines."""
    stages = [(output, STAGE_CELLS[cell]) for _, output, cell in amplifier_instances(netlist)]
    if not any(kind == "fall" for _, kind in stages) or not any(kind == "rise" for _, kind in stages):
        raise DeckError("time_amp has no time_amp_fall and time_amp_rise stages to take the noise of")
    return stages


def amplifier_inputs(netlist):
    """The node that drives each stage of the time amplifier, as a vector name of the conversion run."""
    ports = {"start_in": "v(x0.start)", "stop_in": "v(x0.stop)"}
    return {output: ports.get(source, f"v(x0.xta.{source})") for source, output, _ in amplifier_instances(netlist)}


def sign_arbiter(netlist):
    """Instance name of the arbiter that decides the sign (the fourth of seven) inside the tdc."""
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+tdc\s(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    names = [line.split()[0].lower() for line in (body.group(1).splitlines() if body else [])
             if line.split() and line.split()[-1].lower() == "tdc_arbiter"]
    if len(names) != 7 or not all(node_exists(netlist, "tdc_arbiter", node) for node in ("a", "b")):
        raise DeckError("the tdc has no seven tdc_arbiter instances with latch nodes a and b")
    return names[3]


CROSSINGS = (("start", "x1.xvtc.ramp_in", "x1.start"), ("stop", "x2.xvtc.ramp_ref", "x2.stop"),
             ("arbiter_a", "arbiter_start", "xarbiter_a.a"), ("arbiter_b", "arbiter_stop", "xarbiter_b.b"))
# the other ramp of each chain, held at its own crossing so that its side of the pair conducts
IDLE_RAMPS = (("start_idle", "x2.xvtc.ramp_in", "x2.start"), ("stop_idle", "x1.xvtc.ramp_ref", "x1.stop"))
RAMP_CURRENTS = ("start", "stop")
# each time-amplifier stage with its input where the transient has it as its output crosses mid-rail
STAGE_KINDS = (("fall", "fall_in", "fall_out"), ("rise", "rise_in", "rise_out"))
SENSED = {"start": "x1.xvtc.ramp_in", "stop": "x2.xvtc.ramp_ref", "fall": "fall_out", "rise": "rise_out"}
SERVO_GAIN = 100


def crossing_noise_deck(header, netlist, vdd, corner, range_, held=None, stage_inputs=None):
    """The ramps with their threshold inverters, one falling and one rising time-amplifier stage, and an
    arbiter from each side, each at its crossing, for .noise there.

    held maps start and stop to the levels (held_in, held_ref) of the held nodes in the transient at that
    ramp's crossing, and each side gets its own chain at its own levels. stage_inputs maps fall and rise
    to the input level of that kind of stage as its output crosses mid-rail in the transient. Each ramp
    node and stage output is held for AC through a sense source, whose current is the noise that the
    node integrates during its edge. A threshold inverter's output then carries its own noise.

    KLU breaks .noise, so this deck keeps the default sparse solver.
    """
    ports = cell_ports(netlist)
    for cell in ("time_amp_fall", "time_amp_rise", "tdc_arbiter"):
        if cell not in ports:
            raise DeckError(f"the netlist has no {cell}, whose noise the model takes")
    vtt = vdd / 2
    held = held or {side: (vtt, vtt) for side in RAMP_CURRENTS}
    stage_inputs = stage_inputs or {"fall": vdd, "rise": 0.0}
    for side in RAMP_CURRENTS:
        levels = held.get(side)
        if levels is None or len(levels) != 2 or not all(0 < level < vdd for level in levels):
            raise DeckError(f"the held levels of the {side} ramp ({levels}) are missing or outside the rails")
    for kind, _, _ in STAGE_KINDS:
        level = stage_inputs.get(kind)
        if level is None or not -0.1 * vdd <= level <= 1.1 * vdd:
            raise DeckError(f"the input level of the {kind} stage ({level}) is missing or far outside the rails")
    lines = prologue(f"* front-end noise at each crossing, corner {corner}", header, netlist)
    lines += BENCH_CELLS.splitlines() + [""] + light_chain_cell(ports) + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", "vnoise_ref noise_ref 0 dc 0 ac 1",
              "rnoise_ref noise_ref 0 1k", ""]

    pins = ["vdd" if TRIM_CENTRE >> j & 1 else "0" for j in range(5)]
    pins += ["vdd" if range_ >> j & 1 else "0" for j in range(2)]
    lines += ["* RAMPS",
              f"* Both phases high, so each chain converts at trim {TRIM_CENTRE} and range {range_}, with its held",
              "* nodes choked to the levels of the transient at the crossing of the ramp it is measured for.",
              f"vphase phase 0 {vdd}"]
    for number, side in enumerate(RAMP_CURRENTS, 1):
        held_in, held_ref = held[side]
        lines += [f"x{number} vtt vtt phase phase 0 0 " + " ".join(pins) + f" 0 0 sel{number} vdd 0 light_chain",
                  f"vheld_in{number} held_in{number} 0 {held_in:.5f}",
                  f"vheld_ref{number} held_ref{number} 0 {held_ref:.5f}",
                  f"lheld_in{number} x{number}.xvtc.held_in held_in{number} 1k",
                  f"lheld_ref{number} x{number}.xvtc.held_ref held_ref{number} 1k"]
    lines += [""]
    lines += ["* TIME AMPLIFIER STAGES",
              "* One stage of each kind in slow mode, loaded by a stage of the other kind and its wire, its input",
              "* held where the transient has it",
              instance("xfall", "time_amp_fall", ports, {"in": "fall_in", "out": "fall_out", "fast": "0", "en": "vdd",
                                                         "vdd": "vdd", "vss": "0"}),
              instance("xfall_load", "time_amp_rise", ports, {"in": "fall_out", "out": "fall_next", "slow": "vdd",
                                                              "enb": "0", "vdd": "vdd", "vss": "0"}),
              "cwire_fall fall_out 0 1f",
              instance("xrise", "time_amp_rise", ports, {"in": "rise_in", "out": "rise_out", "slow": "vdd", "enb": "0",
                                                         "vdd": "vdd", "vss": "0"}),
              instance("xrise_load", "time_amp_fall", ports, {"in": "rise_out", "out": "rise_next", "fast": "0",
                                                              "en": "vdd", "vdd": "vdd", "vss": "0"}),
              "cwire_rise rise_out 0 1f"]
    for kind, node, _ in STAGE_KINDS:
        lines += [f"vinput_{kind} input_{kind} 0 {stage_inputs[kind]:.5f}", f"linput_{kind} input_{kind} {node} 1k",
                  f"cinput_{kind} {node} 0 1n"]
    lines += [""]
    lines += ["* ARBITERS",
              "* Each NAND crossing with the other input low, as the leading edge meets the latch. q drives the",
              "* D side of two bank flip-flops, as in the sub-lane.",
              instance("xarbiter_a", "tdc_arbiter", ports, {"start": "arbiter_start", "stop": "0", "q": "q_a",
                                                            "vdd": "vdd", "vss": "0"}),
              instance("xarbiter_b", "tdc_arbiter", ports, {"start": "0", "stop": "arbiter_stop", "q": "q_b",
                                                            "vdd": "vdd", "vss": "0"})]
    for q in ("q_a", "q_b"):
        lines += [f"xbank_{q}_a {q} vdd 0 vdd 0 bank_input", f"xbank_{q}_b {q} 0 vdd vdd 0 bank_input"]
    lines += [""]

    lines += ["* CROSSING SERVOS",
              "* Every output inverts its input. A servo sets each input through a 1 kH choke, so that the output",
              "* sits at mid-rail at DC, while from 1 MHz up the choke is open and every input is grounded for AC",
              "* by 1 nF, as a driving stage would hold it. A ramp node reaches its capacitor through a 0 V sense",
              "* source, whose current a 1 ohm transresistance turns into a voltage for .noise."]
    servos = CROSSINGS + IDLE_RAMPS
    for name, node, output in servos:
        lines.append(f"eservo_{name} servo_{name} vtt {output} vtt {SERVO_GAIN}")
        if name in RAMP_CURRENTS:
            lines += [f"lservo_{name} hold_{name} servo_{name} 1k", f"vsense_{name} hold_{name} {node} 0",
                      f"cbias_{name} hold_{name} 0 1n"]
        else:
            lines += [f"lservo_{name} {node} servo_{name} 1k", f"cbias_{name} {node} 0 1n"]
    lines += ["* Each stage output is held at mid-rail the same way, through its own sense source."]
    for kind, _, output in STAGE_KINDS:
        lines += [f"lhold_{kind} hold_{kind} vtt 1k", f"vsense_{kind} hold_{kind} {output} 0",
                  f"cbias_{kind} hold_{kind} 0 1n"]
    lines += [f"hsense_{name} sense_{name} 0 vsense_{name} 1" for name in SENSED]
    # Without a start at mid-rail every operating point needed gmin stepping (27 CPU-s at ss, 3 with it).
    guesses = [f"v({node})={vtt}" for _, node, output in servos] + [f"v({output})={vtt}" for *_, output in servos]
    lines += [".nodeset " + " ".join(guesses[k:k + 6]) for k in range(0, len(guesses), 6)] + [""]

    lines += [".control", "op"]
    for name, node, output in servos:
        lines += [f"let crossing_{name} = v({output})", f"echo crossing_{name} = $&crossing_{name}"]
    for name, node in SENSED.items():
        # a falling node draws its current through the sense source, a rising one pushes it back
        sign = "-" if name == "rise" else ""
        lines += [f"let current_{name} = {sign}i(vsense_{name})", f"echo current_{name} = $&current_{name}",
                  f"let level_{name} = v({node})", f"echo level_{name} = $&level_{name}"]
    runs = [(name, output) for name, _, output in CROSSINGS]
    runs += [(f"{name}_current", f"sense_{name}") for name in SENSED]
    for number, (name, output) in enumerate(runs):
        lines += [f"noise v({output}) vnoise_ref dec {NOISE_POINTS} 1meg 100g", f"setplot noise{2 * number + 1}",
                  f"write noise_{name}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# DELAY MAP

def line_structure(netlist):
    """The delay line's stage nodes from its input to its output, and the node that each load cell loads."""
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+clk_delay\s(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise DeckError("the netlist has no clk_delay")
    ports = cell_ports(netlist)["clk_delay"]
    stages, taps = {}, {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cell = fields[-1].lower()
        if cell in ("clk_delay_inv", "clk_delay_driver"):
            stages[fields[1].lower()] = fields[2].lower()
        elif cell == "clk_delay_tap":
            index = re.search(r"(\d+)$", fields[0])
            if index:
                taps[int(index.group(1))] = fields[1].lower()
    chain, node = [ports[0]], ports[0]
    while node in stages and len(chain) < 200:
        node = stages[node]
        chain.append(node)
    if chain[-1] != ports[-3] or sorted(taps) != list(range(len(taps))) or not taps:
        raise DeckError("clk_delay is not one chain of inverters from its input to its output with numbered "
                        "load cells")
    return chain, [taps[k] for k in range(len(taps))]


def code_levels(code, vdd):
    return [vdd * (code >> j & 1) for j in range(6)]


def channel_text():
    root = str(Path(__file__).resolve().parents[2])
    if root not in sys.path:
        sys.path.insert(0, root)
    from model import channel
    return channel.clock_line_text(channel.fit()).splitlines()


def lane_path(ports, vdd, periods):
    """The receiver's clock path at code 0 behind the lane's own forwarded clock, with four conversion chains."""
    vtt = vdd / 2
    points = [(0.0, 0.0)]
    for n in range(1, 2 * periods + 1):
        before, after = (vdd if n % 2 == 0 else 0.0), (0.0 if n % 2 == 0 else vdd)
        points += [(n * UI - FAR_END_EDGE / 2, before), (n * UI + FAR_END_EDGE / 2, after)]
    lines = ["* LANE PATH",
             "* The forwarded clock as the lane sends it: far-end source, tx_driver, interposer and rx_pad. The",
             "* driver is enabled with the first bit from a line parked at VTT, so the clock buffer starts at its",
             "* bias. The interposer's clock line has no coupling to the data lines, so it runs alone."]
    lines += pwl("far_clock", "far_source", "0", points)
    lines += [f"rfar far_source far_in {FAR_END_OHM}",
              f"venable_far enable_far 0 pwl(0 0 {FAR_END_EDGE * 1e12:g}p {vdd})",
              instance("xtx_lane", "tx_driver", ports, {"din": "far_in", "en": "enable_far", "out": "near_clk",
                                                         "vdd": "vdd", "vss": "0"}),
              "xbump_near_clk near_clk bump",
              "xchannel near_clk pad_lane clock_line",
              "xbump_far_clk pad_lane bump"]
    lines += [instance("xpad_lane", "rx_pad", ports, {"pad": "pad_lane", "vtt": "vtt", "vref": "vref_lane",
                                                       "vdd": "vdd", "vss": "0"}),
              "cwire_vref_lane vref_lane 0 2f",
              instance("xbuffer_lane", "clk_rx_buffer", ports, {"in": "pad_lane", "out": "in_lane", "vdd": "vdd",
                                                                "vss": "0"}),
              instance("xline_lane", "clk_delay", ports, {"in": "in_lane", **{f"d{j}": "0" for j in range(6)},
                                                          "out": "out_lane", "vdd": "vdd", "vss": "0"}),
              instance("xquad_lane", "quad_divider", ports, {"clk": "out_lane", "rst": "rst",
                                                             **{f"p{k}": f"p{k}_lane" for k in range(4)},
                                                             "vdd": "vdd", "vss": "0"}),
              instance("xword_lane", "word_divider", ports, {"p0": "p0_lane", "rst": "rst", "clk200": "clk200_lane",
                                                             "clk100": "clk100_lane", "vdd": "vdd", "vss": "0"}),
              "cwire_in_lane in_lane 0 5f", "cwire_out_lane out_lane 0 8f",
              "cwire_clk200_lane clk200_lane 0 20f", "cwire_clk100_lane clk100_lane 0 15f"]
    lines += [f"cwire_p{k}_lane p{k}_lane 0 20f" for k in range(4)]
    lines.append(f"vlevel_lane level_lane 0 {vtt}")
    for k in range(4):
        select = "clk200_lane" if k == 0 else f"sel{k - 1}_lane"
        lines.append(f"xhold{k} level_lane level_lane p{k}_lane p{(k + 1) % 4}_lane {select} 0 0 0 0 0 0 0 0 0 0 "
                     f"sel{k}_lane vdd 0 light_chain")
    return lines


def reset_lines(vdd):
    return [f"vreset reset_source 0 pwl(0 {vdd} {RESET_RELEASE * 1e9:g}n {vdd} {RESET_RELEASE * 1e9 + 0.1:g}n 0)",
            f"rreset reset_source rst {CONTROL_OHM}", ""]


def lane_path_deck(header, netlist, vdd, corner):
    """The lane's own clock path with four conversion chains, run apart from the fixed lines to halve the
    memory that one ngspice process holds."""
    ports = cell_ports(netlist)
    periods = LANE_PERIODS
    lines = prologue(f"* forwarded clock through the lane's own clock path, corner {corner}", header, netlist)
    lines += BENCH_CELLS.splitlines() + [""] + light_chain_cell(ports) + [""] + channel_text() + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vdd / 2}", ""]
    lines += ["* RESET"] + reset_lines(vdd)
    lines += lane_path(ports, vdd, periods) + [""]
    saved = ["v(pad_lane)", "v(vref_lane)", "v(out_lane)"] + [f"v(p{k}_lane)" for k in range(4)]
    saved += [f"v(xhold{k}.en)" for k in range(4)] + [f"v(xhold{k}.xvtc.track_in)" for k in range(4)]
    lines += [".save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    lines += [".options klu trtol=1 gminsteps=200", "", ".control",
              f"tran 10p {LANE_STOP * 1e9:.4f}n 0 50p", "write lane_path.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_points(vdd, periods):
    vtt = vdd / 2
    high, low = vtt + CLOCK_SWING, vtt - CLOCK_SWING
    points = [(0.0, vtt), (CLOCK_START - 40e-12, vtt)]
    for m in range(periods):
        start = CLOCK_START + m * PERIOD
        points += [(start + 40e-12, high), (start + UI - 40e-12, high), (start + UI + 40e-12, low),
                   (start + PERIOD - 40e-12, low)]
    return points


def clock_deck(header, netlist, vdd, corner, names):
    """Lines at fixed codes, each with its own pad, buffer and divider, and one line that steps a carry.

    The clock stops low after DRIVEN_PERIODS and the run goes on for LATENCY_ALLOWANCE, so that every
    edge launched into a line has left it before the end and lost edges can be counted. The emptied
    lines cost little.
    """
    ports = cell_ports(netlist)
    chain, _ = line_structure(netlist)
    vtt = vdd / 2
    lines = prologue(f"* forwarded clock through buffer, delay line and dividers, corner {corner}", header, netlist)
    lines += BENCH_CELLS.splitlines() + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", ""]

    lines += ["* FORWARDED CLOCK", f"* 800 MHz from 1 ns for {DRIVEN_PERIODS} periods, then low, each line behind its "
              "own source resistor and pad"]
    lines += pwl("clock", "clock_source", "0", clock_points(vdd, DRIVEN_PERIODS))
    lines += reset_lines(vdd)

    for name in names:
        code = LINES[name]
        lines += [f"* LINE {name.upper()}", f"rsource_{name} clock_source pad_{name} {SOURCE_OHM}",
                  f"cbump_{name} pad_{name} 0 {BUMP_FF}f",
                  instance(f"xpad_{name}", "rx_pad", ports, {"pad": f"pad_{name}", "vtt": "vtt",
                                                            "vref": f"vref_{name}", "vdd": "vdd", "vss": "0"}),
                  f"cwire_vref_{name} vref_{name} 0 2f",
                  instance(f"xbuffer_{name}", "clk_rx_buffer", ports, {"in": f"pad_{name}", "out": f"in_{name}",
                                                                      "vdd": "vdd", "vss": "0"})]
        if code is None:
            # the carry line holds CARRY_FROM and takes CARRY_TO while its input is high
            before, after = code_levels(CARRY_FROM, vdd), code_levels(CARRY_TO, vdd)
            for j in range(6):
                lines += pwl(f"code_{name}_{j}", f"code_source_{name}_{j}", "0",
                             steps([before[j], after[j]], [0.0, CARRY_AT], CONTROL_EDGE),
                             CONTROL_OHM, f"d_{name}_{j}")
        else:
            for j, level in enumerate(code_levels(code, vdd)):
                lines.append(f"rcode_{name}_{j} d_{name}_{j} {'vdd' if level else '0'} {CONTROL_OHM}")
        lines += [instance(f"xline_{name}", "clk_delay", ports,
                           {"in": f"in_{name}", **{f"d{j}": f"d_{name}_{j}" for j in range(6)},
                            "out": f"out_{name}", "vdd": "vdd", "vss": "0"}),
                  instance(f"xquad_{name}", "quad_divider", ports,
                           {"clk": f"out_{name}", "rst": "rst", **{f"p{k}": f"p{k}_{name}" for k in range(4)},
                            "vdd": "vdd", "vss": "0"}),
                  f"cwire_in_{name} in_{name} 0 5f", f"cwire_out_{name} out_{name} 0 8f"]
        for k in range(4):
            lines += [f"cwire_p{k}_{name} p{k}_{name} 0 20f",
                      f"xload_p{k}_{name}_a p{k}_{name} vdd 0 gate_load wn=1.26 wp=3.78",
                      f"xload_p{k}_{name}_b p{k}_{name} vdd 0 gate_load wn=1.26 wp=3.78"]
        lines += [f"xload_word_{name} p0_{name} vdd 0 gate_load wn=0.84 wp=1.68", ""]

    saved = []
    for name in names:
        saved += [f"v(pad_{name})", f"v(in_{name})", f"v(out_{name})"] + [f"v(p{k}_{name})" for k in range(4)]
        saved += [f"v(xline_{name}.{node})" for node in chain[1:-1]]
    if SLEW_LINE in names and node_exists(netlist, "clk_rx_buffer", "o2"):
        saved.append(f"v(xbuffer_{SLEW_LINE}.o2)")
    lines += [".save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    lines += [".options klu trtol=1", "", ".control",
              f"tran 10p {LINE_STOP * 1e9:.4f}n 0 50p", "write clock.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"
