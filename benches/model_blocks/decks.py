import re
from dataclasses import dataclass
from pathlib import Path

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

CHAINS = 4
WARMUP = 2
CURVE_MV = [-200 + 50 * j for j in range(9)]
TRIM_CODES = [0, 1, 2, 4, 8, 15, 31]
TRIM_CENTRE = 16
UP_MV = [-20, 40, 100, 160, 220, 280]
DOWN_MV = [-280, -220, -160, -100, -40, 20]
PAD_DIVIDER = 1.8        # source swing over pad swing, 80 ohm against the 100 ohm termination

CLOCK_SWING = 0.27       # at the source, about 300 mV pp at the pad
CLOCK_START = 1.0e-9
HOLD_PERIODS = 3
CLOCK_WARMUP = 2
DELAY_CODES = 64
RESET_RELEASE = 3.0e-9

SUBLANE_WIRES = {"start": 2, "stop": 2, "start_amp": 3, "stop_amp": 3, "en": 6, "rst": 8, "clk_a": 6, "clk_b": 6,
                 "q0": 2, "q1": 2, "q2": 2, "q3": 2, "q4": 2, "q5": 2, "q6": 2, "sel_out": 4}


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
    lines += [f"cwire_{net} {net} vss {value}f" for net, value in SUBLANE_WIRES.items()]
    lines.append(".ends model_chain")
    return lines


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
    trim: int
    up: bool
    down: bool


def conversion_schedule(chain):
    """Settings and input of every conversion of one chain. Chains interleave their sweep points."""
    offset = (chain / CHAINS - 0.375) * (CURVE_MV[1] - CURVE_MV[0])
    slots = [Slot("warmup", 0.0, TRIM_CENTRE, False, False) for _ in range(WARMUP)]
    slots += [Slot("curve", v + offset, TRIM_CENTRE, False, False) for v in CURVE_MV]
    slots += [Slot("trim", 0.0, t, False, False) for t in TRIM_CODES]
    slots += [Slot("up", v + offset, TRIM_CENTRE, True, False) for v in UP_MV]
    slots += [Slot("down", v + offset, TRIM_CENTRE, False, True) for v in DOWN_MV]
    return slots


def sampling_edge(chain, conversion):
    return FIRST_SAMPLE + (4 * conversion + chain) * UI


def conversion_deck(header, netlist, vdd, corner, ranges):
    ports = cell_ports(netlist)
    schedules = [conversion_schedule(k) for k in range(CHAINS)]
    count = len(schedules[0])
    stop = sampling_edge(CHAINS - 1, count) + UI
    vtt = vdd / 2

    lines = prologue(f"* conversion curves of four chains on one vref, corner {corner}", header, netlist)
    lines += BENCH_CELLS.splitlines() + [""] + chain_cell(ports) + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vbench vbench 0 {vdd}", ""]

    # data: UI j carries the input of chain j mod 4, centred on its sampling edge
    levels, moments = [vtt], [0.0]
    for n in range(count):
        for k in range(CHAINS):
            levels.append(vtt + PAD_DIVIDER * schedules[k][n].vin_mv * 1e-3)
            moments.append(sampling_edge(k, n) - UI / 2)
    lines += ["* DATA PAD", "* The pad holds each chain's input for one UI around its sampling edge."]
    lines += pwl("data", "source", "0", steps(levels, moments, EDGE), SOURCE_OHM, "pad")
    lines += [f"cbump pad 0 {BUMP_FF}f",
              instance("xpad", "rx_pad", ports, {"pad": "pad", "vtt": "vtt", "vref": "vref", "vdd": "vdd",
                                                 "vss": "0"}),
              "cwire_pad pad 0 30f", "cwire_vref vref 0 30f", ""]

    lines += ["* PHASES", "* Four 400 MHz phases one UI apart, high for two UI, through bench drivers"]
    for k in range(CHAINS):
        delay = FIRST_SAMPLE + k * UI
        lines += [f"vphase{k} phase_source{k} 0 pulse(0 {vdd} {delay * 1e9:.4f}n 40p 40p "
                  f"{(2 * UI - 40e-12) * 1e9:.4f}n {CONVERSION * 1e9:.4f}n)",
                  f"xphase{k} phase_source{k} p{k} vbench 0 bench_driver", f"cwire_p{k} p{k} 0 20f"]
    lines += [f"vclk200 clk200_source 0 pulse(0 {vdd} {FIRST_SAMPLE * 1e9:.4f}n 40p 40p "
              f"{(CONVERSION - 40e-12) * 1e9:.4f}n {2 * CONVERSION * 1e9:.4f}n)",
              "xclk200 clk200_source clk200 vbench 0 bench_driver", ""]

    lines += ["* CHAINS", "* Chain k converts at phase k with range setting ranges[k]."]
    select = "clk200"
    for k in range(CHAINS):
        schedule = schedules[k]
        change = [sampling_edge(k, n) - 0.8 * UI for n in range(count)]
        controls = {f"t{j}_{k}": [vdd * (s.trim >> j & 1) for s in schedule] for j in range(5)}
        controls[f"up_{k}"] = [vdd * s.up for s in schedule]
        controls[f"dn_{k}"] = [vdd * s.down for s in schedule]
        for net, values in controls.items():
            lines += pwl(f"set_{net}", f"drive_{net}", "0", steps(values, change, CONTROL_EDGE), CONTROL_OHM, net)
        for j in range(2):
            lines.append(f"rrange{j}_{k} r{j}_{k} {'vdd' if ranges[k] >> j & 1 else '0'} {CONTROL_OHM}")
        lines.append(f"rcal_{k} cal_{k} 0 {CONTROL_OHM}")
        lines.append(f"x{k} pad vref p{k} p{(k + 1) % CHAINS} {select} cal_{k} "
                     + " ".join(f"t{j}_{k}" for j in range(5)) + f" r0_{k} r1_{k} up_{k} dn_{k} sel{k} vdd 0 model_chain")
        select = f"sel{k}"
    lines.append("")

    saved = ["v(pad)", "v(vref)"] + [f"v(p{k})" for k in range(CHAINS)]
    for k in range(CHAINS):
        saved += [f"v(x{k}.{net})" for net in ("start", "stop", "start_amp", "stop_amp", "clk_a", "clk_b", "en")]
        saved += [f"v(x{k}.q{j})" for j in range(7)] + [f"v(x{k}.xvtc.track_in)"]
        if all(node_exists(netlist, "tdc", f"{line}{j}") for line in "sf" for j in range(7)):
            saved += [f"v(x{k}.xtdc.{line}{j})" for line in "sf" for j in range(7)]
    lines += [".save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    lines += [".options klu trtol=1", "", ".control",
              f"tran 10p {stop * 1e9:.4f}n 0 50p", "write conversion.raw", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n", schedules


# NOISE

def noise_deck(header, netlist, vdd, corner, stage_cells):
    """Track-mode noise at the hold capacitors, and the clock buffer and one delay stage at their crossings."""
    ports = cell_ports(netlist)
    vtt = vdd / 2
    lines = prologue(f"* front-end and clock-path noise at the operating point, corner {corner}", header, netlist)
    lines += BENCH_CELLS.splitlines() + [""] + chain_cell(ports) + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", ""]

    lines += ["* DATA SIDE", "* The phases are low, so the chain tracks and the hold capacitors follow the pad.",
              f"vdata source 0 dc {vtt} ac 1", f"rsource source pad {SOURCE_OHM}", f"cbump pad 0 {BUMP_FF}f",
              instance("xpad", "rx_pad", ports, {"pad": "pad", "vtt": "vtt", "vref": "vref", "vdd": "vdd",
                                                 "vss": "0"}),
              "cwire_pad pad 0 30f", "cwire_vref vref 0 30f",
              "* trim 16, range 0, no level shift, cal off",
              "x0 pad vref 0 0 0 0 0 0 0 0 vdd 0 0 0 0 sel0 vdd 0 model_chain", ""]

    lines += ["* CLOCK BUFFER", "* AC-coupled and self-biased, so its operating point sits at its crossing.",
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
        lines += ["* ONE DELAY STAGE",
                  "* Held at its own trip point by a 1 Gohm bench resistor, with its input grounded for AC,",
                  "* and loaded as in the line: the next stage, one load cell switched in, one out, and wire.",
                  "xstage stage_in stage_out vdd 0 clk_delay_inv",
                  "rbias stage_out stage_in 1g", "cbias stage_in 0 1n",
                  "xnext stage_out next_out vdd 0 clk_delay_inv",
                  "xtap_on stage_out 0 0 vdd vdd 0 clk_delay_tap",
                  "xtap_off stage_out vdd vdd vdd vdd 0 clk_delay_tap",
                  "cwire_stage stage_out 0 1.5f", ""]

    lines += [".control", "op",
              "ac lin 1 10meg 10meg",
              "let track_gain = mag(v(x0.xvtc.held_in) - v(x0.xvtc.held_ref)) / mag(v(pad) - v(vref))",
              "print track_gain",
              "noise v(x0.xvtc.held_in, x0.xvtc.held_ref) vdata dec 20 1meg 100g",
              "setplot noise1", "write noise_held.raw onoise_spectrum",
              "noise v(xbuffer.o2) vclock dec 20 1meg 100g",
              "setplot noise3", "write noise_buffer.raw onoise_spectrum"]
    if stage_cells:
        lines += ["noise v(stage_out) vclock dec 20 1meg 100g", "setplot noise5", "write noise_stage.raw onoise_spectrum"]
    lines += ["rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# DELAY MAP

def code_applied(code):
    """Moment at which code is applied at the line's code pins: a quarter period into a high phase."""
    return CLOCK_START + (CLOCK_WARMUP + HOLD_PERIODS * code + 0.25) * PERIOD


def clock_deck(header, netlist, vdd, corner):
    ports = cell_ports(netlist)
    vtt = vdd / 2
    periods = CLOCK_WARMUP + HOLD_PERIODS * DELAY_CODES + 2
    stop = CLOCK_START + periods * PERIOD
    lines = prologue(f"* forwarded clock through buffer, delay line and dividers, every code, corner {corner}",
                     header, netlist)
    lines += BENCH_CELLS.splitlines() + [""]
    lines += ["* SUPPLIES", f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", ""]

    # 800 MHz with 80 ps edges, rising at CLOCK_START + m PERIOD
    high, low = vtt + CLOCK_SWING, vtt - CLOCK_SWING
    points = [(0.0, vtt), (CLOCK_START - 40e-12, vtt)]
    for m in range(periods):
        start = CLOCK_START + m * PERIOD
        points += [(start + 40e-12, high), (start + UI - 40e-12, high), (start + UI + 40e-12, low),
                   (start + PERIOD - 40e-12, low)]
    lines += ["* FORWARDED CLOCK", "* The pad rests at vtt in the operating point and the clock starts at 1 ns."]
    lines += pwl("clock", "clock_source", "0", points, SOURCE_OHM, "pad_clk")
    lines += [f"cbump pad_clk 0 {BUMP_FF}f",
              instance("xpad_clk", "rx_pad", ports, {"pad": "pad_clk", "vtt": "vtt", "vref": "vref_clk",
                                                     "vdd": "vdd", "vss": "0"}),
              "cwire_vref_clk vref_clk 0 2f", ""]

    lines += ["* CODE", "* Each code holds for HOLD_PERIODS periods, applied while the line's input is high."]
    moments = [0.0] + [code_applied(c) for c in range(1, DELAY_CODES)]
    for j in range(6):
        values = [vdd * (c >> j & 1) for c in range(DELAY_CODES)]
        lines += pwl(f"code{j}", f"code_source{j}", "0", steps(values, moments, CONTROL_EDGE), CONTROL_OHM, f"d{j}")
    lines.append("")

    lines += ["* CLOCK PATH",
              instance("xbuffer", "clk_rx_buffer", ports, {"in": "pad_clk", "out": "buffered", "vdd": "vdd",
                                                           "vss": "0"}),
              instance("xline", "clk_delay", ports, {"in": "buffered", **{f"d{j}": f"d{j}" for j in range(6)},
                                                     "out": "delayed", "vdd": "vdd", "vss": "0"}),
              f"vreset reset_source 0 pwl(0 {vdd} {RESET_RELEASE * 1e9:g}n {vdd} {RESET_RELEASE * 1e9 + 0.1:g}n 0)",
              f"rreset reset_source rst {CONTROL_OHM}",
              instance("xquad", "quad_divider", ports, {"clk": "delayed", "rst": "rst", "p0": "p0", "p1": "p1",
                                                        "p2": "p2", "p3": "p3", "vdd": "vdd", "vss": "0"}),
              "cwire_buffered buffered 0 5f", "cwire_delayed delayed 0 8f", ""]
    lines += ["* PHASE LOADS", "* Two timing generators on every phase, and the word divider's clock input on p0"]
    for k in range(4):
        lines += [f"cwire_p{k} p{k} 0 20f",
                  f"xload_p{k}_a p{k} vdd 0 gate_load wn=1.26 wp=3.78",
                  f"xload_p{k}_b p{k} vdd 0 gate_load wn=1.26 wp=3.78"]
    lines.append("xload_word p0 vdd 0 gate_load wn=0.84 wp=1.68")
    lines.append("")

    saved = ["v(pad_clk)", "v(vref_clk)", "v(buffered)", "v(delayed)"] + [f"v(p{k})" for k in range(4)]
    if node_exists(netlist, "clk_rx_buffer", "o2"):
        saved.append("v(xbuffer.o2)")
    if node_exists(netlist, "clk_delay", "n16"):
        saved.append("v(xline.n16)")
    lines += [".save " + " ".join(saved), ".options klu trtol=1", "", ".control",
              f"tran 10p {stop * 1e9:.4f}n 0 50p", "write clock.raw", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"
