import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SUPPLY = 1.8
UI = 625e-12
EDGE = 20e-12


def control_block(deck):
    text = (BENCHES / deck).read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]


def run_figures(deck, circuit, stop, tmp_path):
    """Runs a bench's control block on a synthetic circuit and returns every printed figure."""
    path = tmp_path / "figures.sp"
    path.write_text(f"{deck} figures\n.param vdd={SUPPLY}\n.csparam supply = {{vdd}}\n"
                    + "\n".join(circuit) + f"\n.tran 10p {stop * 1e9:g}n\n{control_block(deck)}\n.end\n")
    return printed_figures(path, tmp_path)


def printed_figures(path, tmp_path):
    """Runs a deck in ngspice and returns every 'name = number' line it printed, and its output."""
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M):
        figures.setdefault(key, []).append(float(value))
    return figures, output


def pwl(name, node, points):
    body = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)
    return f"v{name} {node} 0 pwl({body})"


def pulse(name, node, delay, high, period, low_first=True):
    """A square wave whose first edge crosses mid-swing at delay and stays for high."""
    start, end = (0, SUPPLY) if low_first else (SUPPLY, 0)
    width = high - EDGE
    return (f"v{name} {node} 0 pulse({start} {end} {(delay - EDGE / 2) * 1e12:.3f}p {EDGE * 1e12:g}p "
            f"{EDGE * 1e12:g}p {width * 1e12:.3f}p {period * 1e12:.3f}p)")


def clock_points(first, highs, period):
    """One rising edge a period from first, each followed by its own high time."""
    points = [(0.0, 0.0)]
    for n, high in enumerate(highs):
        rise = first + n * period
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, SUPPLY),
                   (rise + high - EDGE / 2, SUPPLY), (rise + high + EDGE / 2, 0.0)]
    return points


# CLOCK CHAIN

CHAIN_START = 10e-9
CHAIN_STOP = 25.7e-9
BANK_AFTER_WINDOW = 225e-12
HOLD = 200e-12


def chain_circuit(phase_shift=None, clk_highs=None, word_shift=0.0, reset_slip=None, stuck=None,
                  chain_ohm=1800.0, path_ohm=3600.0):
    t0 = CHAIN_START
    shift = phase_shift or {}
    lines = [f"vchain vdd_chain 0 {SUPPLY}", f"rchain vdd_chain 0 {chain_ohm}",
             f"vpath vdd_path 0 {SUPPLY}", f"rpath vdd_path 0 {path_ohm}"]
    for k in range(4):
        node = f"p{k}"
        if node == stuck:
            lines.append(f"v{node} {node} 0 {SUPPLY if k >= 2 else 0}")
            continue
        delay = t0 + k * UI + shift.get(k, 0.0)
        if node == reset_slip:
            # high through the reset, then the same edges as the others
            points = [(0.0, SUPPLY), (t0 - 1e-9, SUPPLY), (t0 - 1e-9 + EDGE, 0.0)]
            points += clock_points(delay, [2 * UI] * 12, 4 * UI)[1:]
            lines.append(pwl(node, node, points))
        elif k < 2:
            lines.append(pulse(node, node, delay, 2 * UI, 4 * UI))
        else:
            # p2 and p3 rest high in reset and fall 2 UI before their first rising edge
            lines.append(pulse(node, node, delay - 2 * UI, 2 * UI, 4 * UI, low_first=False))
    highs = clk_highs or [UI] * 16
    lines.append(pwl("clk", "clk", clock_points(t0 - 2 * UI + 0.1e-9, highs * 3, 2 * UI)))
    lines.append(pulse("clk200", "clk200", t0 + 280e-12 + word_shift, 4 * UI, 8 * UI))
    lines.append(pulse("clk100", "clk100", t0 + 284e-12 + word_shift, 8 * UI, 16 * UI))
    for k in range(3):
        lines.append(pulse(f"sel{k}", f"sel{k}", t0 + (k + 1) * UI + 250e-12 + word_shift, 4 * UI, 8 * UI))
    for k in range(4):
        lines.append(pulse(f"en{k}", f"en{k}", t0 + k * UI + 100e-12, 3 * UI, 4 * UI))
        bank_a = t0 + (k + 3) * UI + BANK_AFTER_WINDOW
        lines.append(pulse(f"clk_a{k}", f"clk_a{k}", bank_a, UI, 8 * UI))
        lines.append(pulse(f"clk_b{k}", f"clk_b{k}", bank_a + 4 * UI, UI, 8 * UI))
        lines.append(pulse(f"rst{k}", f"rst{k}", bank_a + HOLD, 400e-12, 4 * UI))
    return lines


def chain_figures(tmp_path, **changes):
    return run_figures("clock_chain.sp", chain_circuit(**changes), CHAIN_STOP, tmp_path)


def test_chain_nominal(tmp_path):
    figures, output = chain_figures(tmp_path)
    assert figures["missing_measures"] == [0], output
    assert figures["reset_state_errors"] == [0]
    assert figures["bank_order_errors"] == [0]
    assert figures["bank_pulses"] == [16]
    assert figures["phase_spacing_err_ui"][0] == pytest.approx(0, abs=0.002)
    assert figures["clk_duty_pct"][0] == pytest.approx(50, abs=0.2)
    assert figures["hold_margin_ps"][0] == pytest.approx(HOLD * 1e12, abs=1)
    assert figures["bank_after_en_ps"][0] == pytest.approx(3 * UI * 1e12 + 125, abs=1)
    assert figures["energy_pj_per_bit"][0] == pytest.approx(SUPPLY ** 2 / 1800 / 1.6e9 * 1e12, rel=1e-3)
    assert figures["path_energy_pj_per_bit"][0] == pytest.approx(SUPPLY ** 2 / 3600 / 1.6e9 * 1e12, rel=1e-3)


@pytest.mark.parametrize("shift, error_ps", [({2: 20e-12}, 20), ({1: 10e-12, 3: -25e-12}, 25),
                                             ({1: -25e-12, 3: 10e-12}, 25)])
def test_chain_phase_spacing(tmp_path, shift, error_ps):
    figures, output = chain_figures(tmp_path, phase_shift=shift)
    assert figures["phase_spacing_err_ui"][0] == pytest.approx(error_ps * 1e-12 / UI, abs=0.002), output


@pytest.mark.parametrize("highs, duty", [([0.505, 0.53, 0.49, 0.50], 53.0), ([0.505, 0.47, 0.51, 0.50], 47.0),
                                         ([0.535, 0.46, 0.50, 0.50], 46.0), ([0.46, 0.535, 0.50, 0.50], 46.0)])
def test_chain_duty_takes_the_worst_period(tmp_path, highs, duty):
    figures, output = chain_figures(tmp_path, clk_highs=[h * 2 * UI for h in highs])
    assert figures["clk_duty_pct"][0] == pytest.approx(duty, abs=0.2), output


def test_chain_bank_order_swapped(tmp_path):
    figures, output = chain_figures(tmp_path, word_shift=4 * UI)
    assert figures["bank_order_errors"] == [16], output


def test_chain_reset_state(tmp_path):
    figures, output = chain_figures(tmp_path, reset_slip="p1")
    assert figures["reset_state_errors"] == [1], output


def test_chain_missing_phase_prints_no_figure(tmp_path):
    figures, output = chain_figures(tmp_path, stuck="p3")
    assert figures["missing_measures"][0] > 0
    for name in ("phase_spacing_err_ui", "bank_order_errors", "clk_duty_pct", "reset_state_errors"):
        assert name not in figures


# DELAY LINE

DELAY_CODES = [0, 1, 31, 32, 33, 62, 63]
DELAY_PULSES = {0: 5, 1: 5, 31: 6, 32: 6, 33: 6, 62: 8, 63: 8}
DELAY_STOP = 16e-9
DRIVER_DELAY = 50e-12
IN_HIGH = 595e-12


def delay_circuit(delays, highs=None, flat=None, swallowed=None, no_input=False):
    """One output for each code, chosen by the code pins that the bench sets between its runs.

    The input runs as many pulses as the bench gives the code, and each output repeats them after
    its delay, less the pulses listed in swallowed (numbered from 0)."""
    lines = [f"vline vline 0 {SUPPLY}", "rline vline 0 1800", "vclk clock 0 pulse(0 1.8 0.5n 60p 60p 565p 1.25n 8)",
             "rclock clock 0 1k"]
    lines += [f"vcode{j} code{j} 0 0" for j in range(6)]
    first = 0.5e-9 + 30e-12 + DRIVER_DELAY
    code = " + ".join(f"(v(code{j}) > {SUPPLY / 2}) * {2 ** j}" for j in range(6))
    inputs, chosen = [], []
    for value in DELAY_CODES:
        count = DELAY_PULSES[value]
        if not no_input:
            inputs.append(pwl(f"in{value}", f"in{value}", clock_points(first, [IN_HIGH] * count, 2 * UI)))
        else:
            inputs.append(f"vin{value} in{value} 0 0")
        if value == flat:
            lines.append(f"vout{value} out{value} 0 0")
        else:
            high = (highs or {}).get(value, IN_HIGH)
            if not isinstance(high, list):
                high = [high] * count
            lost = (swallowed or {}).get(value, [])
            points = [(0.0, 0.0)]
            for n in range(count):
                if n not in lost:
                    points += clock_points(first + delays[value] + n * 2 * UI, [high[n]], 2 * UI)[1:]
            lines.append(pwl(f"out{value}", f"out{value}", points))
        select = f"(abs({code} - {value}) < 0.5)"
        chosen.append((f"{select} * v(in{value})", f"{select} * v(out{value})"))
    lines += inputs
    lines.append("bin in 0 v = " + " + ".join(a for a, _ in chosen))
    lines.append("bout out 0 v = " + " + ".join(b for _, b in chosen))
    return lines


def linear_delays(first=1000e-12, step=40e-12, extra=None):
    delays = {code: first + code * step for code in DELAY_CODES}
    for code, added in (extra or {}).items():
        for later in DELAY_CODES:
            if later >= code:
                delays[later] += added
    return delays


def delay_figures(tmp_path, delays=None, **changes):
    return run_figures("clk_delay.sp", delay_circuit(delays or linear_delays(), **changes), DELAY_STOP, tmp_path)


def test_delay_linear_line(tmp_path):
    figures, output = delay_figures(tmp_path)
    assert figures["missing_measures"] == [0], output
    assert "error" not in output.lower()
    assert figures["range_ui"][0] == pytest.approx(63 * 40 / 625, rel=1e-3)
    assert figures["step_ui"] == pytest.approx([0.064] * 4, abs=1e-4)
    assert figures["mean_step_ui"] == pytest.approx([0.064] * 2, abs=1e-4)
    assert figures["duty_pct"] == pytest.approx([50.0] * 7, abs=0.05)
    assert figures["duty_change_pct"] == pytest.approx([0.0] * 7, abs=0.05)
    assert figures["lost_edges_start"] == [0] * 7
    assert figures["lost_edges_full"] == [0] * 7
    assert figures["delay_ps_c63"][0] == pytest.approx(1000 + 63 * 40, abs=0.5)
    assert figures["energy_pj_per_cycle"][0] == pytest.approx(SUPPLY / 1800 * 2.5e-9 * SUPPLY / 2 * 1e12, rel=1e-3)


@pytest.mark.parametrize("code, index", [(1, 0), (63, 3)])
def test_delay_large_step(tmp_path, code, index):
    figures, output = delay_figures(tmp_path, linear_delays(extra={code: 40e-12}))
    expected = [0.064] * 4
    expected[index] = 0.128
    assert figures["step_ui"] == pytest.approx(expected, abs=1e-4), output


def test_delay_span_and_backward_step(tmp_path):
    delays = linear_delays(step=70e-12)
    delays[33] = delays[32] - 10e-12
    delays[62] = delays[33] + 29 * 70e-12
    delays[63] = delays[62] + 70e-12
    figures, output = delay_figures(tmp_path, delays)
    assert figures["step_ui"][2] == pytest.approx(-0.016, abs=1e-4), output
    assert figures["mean_step_ui"] == pytest.approx([0.112, 0.112], abs=1e-4)


def test_delay_latency_of_four_periods_with_a_pulse_swallowed_at_start(tmp_path):
    """At code 63 the line takes 5.1 ns, and its first pulse never comes out."""
    delays = linear_delays()
    delays[62] = 5050e-12
    delays[63] = 5100e-12
    figures, output = delay_figures(tmp_path, delays, swallowed={63: [0]})
    assert figures["missing_measures"] == [0], output
    assert "error" not in output.lower()
    assert figures["delay_ps_c63"][0] == pytest.approx(5100, abs=0.5)
    assert figures["step_ui"][3] == pytest.approx(0.08, abs=1e-4)
    assert figures["lost_edges_start"][DELAY_CODES.index(63)] == 2
    assert figures["lost_edges_full"] == [0] * 7
    assert figures["duty_pct"][DELAY_CODES.index(63)] == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("code, pulse", [(63, 6), (32, 4), (0, 3)])
def test_delay_edge_lost_once_full(tmp_path, code, pulse):
    delays = linear_delays()
    delays[62] = 5050e-12
    delays[63] = 5100e-12
    figures, output = delay_figures(tmp_path, delays, swallowed={code: [pulse]})
    assert figures["missing_measures"] == [0], output
    assert figures["lost_edges_full"][DELAY_CODES.index(code)] == 2, output
    assert max(figures["lost_edges_full"]) == 2
    assert figures["lost_edges_start"] == [0] * 7


@pytest.mark.parametrize("highs, worst", [({63: 745e-12, 0: 570e-12}, (63, 62.0)), ({0: 445e-12}, (0, 38.0)),
                                          ({63: 570e-12, 0: 745e-12}, (0, 62.0))])
def test_delay_duty_of_each_code(tmp_path, highs, worst):
    figures, output = delay_figures(tmp_path, highs=highs)
    code, duty = worst
    assert figures["duty_pct"][DELAY_CODES.index(code)] == pytest.approx(duty, abs=0.05), output
    assert max(figures["duty_pct"], key=lambda value: abs(value - 50)) == pytest.approx(duty, abs=0.05)


def test_delay_duty_from_the_last_pulse(tmp_path):
    """A high time that is still growing: the last pulse is read, and its change is printed."""
    highs = [545e-12, 595e-12, 645e-12, 695e-12, 720e-12, 745e-12, 757.5e-12, 770e-12]
    figures, output = delay_figures(tmp_path, highs={63: highs})
    index = DELAY_CODES.index(63)
    assert figures["duty_pct"][index] == pytest.approx(50 + 175 / 12.5, abs=0.05), output
    assert figures["duty_change_pct"][index] == pytest.approx(1.0, abs=0.05)


def test_delay_lost_output_prints_no_figure(tmp_path):
    figures, output = delay_figures(tmp_path, flat=63)
    assert figures["missing_measures"][0] > 0
    for name in ("range_ui", "step_ui", "duty_pct", "lost_edges_full"):
        assert name not in figures


def test_delay_output_ahead_of_input_prints_no_figure(tmp_path):
    delays = linear_delays()
    delays[31] = -200e-12
    figures, output = delay_figures(tmp_path, delays)
    assert figures["missing_measures"][0] > 0, output
    assert "duty_pct" not in figures


def test_delay_missing_input_prints_no_figure(tmp_path):
    figures, output = delay_figures(tmp_path, no_input=True)
    assert figures["missing_measures"][0] > 0, output
    for name in ("range_ui", "step_ui", "duty_pct", "lost_edges_full", "delay_ps_c0"):
        assert name not in figures


# PING-PONG LATCH

def pingpong_sources():
    """The bench's own clock and data sources, driven straight onto the latch's pins."""
    text = (BENCHES / "pingpong.sp").read_text().replace("\n+", " ")
    lines = [f"vlatch vdd_latch 0 {SUPPLY}", "rlatch vdd_latch 0 1800"]
    data = {}
    for line in text.splitlines():
        match = re.match(r"^(vclk_[ab]) (clk_[ab])_source 0 (.*)$", line)
        if match:
            lines.append(f"{match[1]} {match[2]} 0 {match[3]}")
        match = re.match(r"^vd(\d) d\d_source 0 pwl\((.*)\)\s*$", line)
        if match:
            values = match[2].replace("{vdd}", str(SUPPLY)).split()
            points = [(float(values[i].rstrip("p")) * 1e-12, float(values[i + 1])) for i in range(0, len(values), 2)]
            data[int(match[1])] = points
            lines.append(f"vd{match[1]} d{match[1]} 0 pwl({match[2].replace('{vdd}', str(SUPPLY))})")
    return lines, data


def level_at(points, t):
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= t <= t2:
            return v1 + (v2 - v1) * (t - t1) / (t2 - t1) if t2 > t1 else v2
    return points[-1][1]


def pingpong_circuit(clock_to_q=150e-12, flip=None, sample_shift=0.0, drop_b=False):
    lines, data = pingpong_sources()
    clocks = {"a": [3850e-12 + 25e-12 + n * 5e-9 for n in range(8)],
              "b": [6350e-12 + 25e-12 + n * 5e-9 for n in range(8)]}
    if drop_b:
        lines = [line for line in lines if not line.startswith("vclk_b")] + ["vclk_b clk_b 0 0"]
    for bank, times in clocks.items():
        for i in range(7):
            level, points = 0.0, [(0.0, 0.0)]
            for n, t in enumerate(times):
                bit = level_at(data[i], t + sample_shift) > SUPPLY / 2
                if flip == (bank, n, i):
                    bit = not bit
                new = SUPPLY if bit else 0.0
                if new != level:
                    points += [(t + clock_to_q, level), (t + clock_to_q + EDGE, new)]
                    level = new
            lines.append(pwl(f"{bank}{i}", f"{bank}{i}", points))
    return lines


def test_pingpong_clean_capture(tmp_path):
    figures, output = run_figures("pingpong.sp", pingpong_circuit(), 46.375e-9, tmp_path)
    assert figures["missing_measures"] == [0], output
    assert figures["capture_errors"] == [0]
    assert figures["clk_to_q_ps"][0] == pytest.approx(160, abs=0.5)
    assert figures["energy_pj_per_bit"][0] == pytest.approx(SUPPLY ** 2 / 1800 / 0.4e9 * 1e12, rel=1e-3)


@pytest.mark.parametrize("flip", [("a", 0, 3), ("b", 7, 6)])
def test_pingpong_wrong_bit(tmp_path, flip):
    figures, output = run_figures("pingpong.sp", pingpong_circuit(flip=flip), 46.375e-9, tmp_path)
    assert figures["capture_errors"] == [2], output


def test_pingpong_hold_slip(tmp_path):
    figures, output = run_figures("pingpong.sp", pingpong_circuit(sample_shift=100e-12), 46.375e-9, tmp_path)
    assert figures["capture_errors"][0] >= 20, output


def test_pingpong_missing_bank_clock_prints_no_figure(tmp_path):
    figures, output = run_figures("pingpong.sp", pingpong_circuit(drop_b=True), 46.375e-9, tmp_path)
    assert figures["missing_measures"][0] > 0
    assert "capture_errors" not in figures


# PADS

def pads_figures(termination_ohm, tmp_path):
    """The whole pads bench with resistor stand-ins for rx_pad and tx_driver."""
    stand_ins = f""".subckt rx_pad pad vtt vref vdd vss
rterm pad vtt {termination_ohm}
rref vtt vref 1k
cref vref vss 10p
.ends
.subckt tx_driver din en out vdd vss
bdrive drive vss v = v(din) > v(vdd) / 2 ? v(vdd) : 0
rseries drive out 500
.ends
"""
    text = (BENCHES / "pads.sp").read_text()
    title, body = text.split("\n", 1)
    path = tmp_path / "pads.sp"
    path.write_text(f"{title}\n.param vdd={SUPPLY}\n{stand_ins}{body}")
    return printed_figures(path, tmp_path)


@pytest.mark.parametrize("ohm", [90.0, 110.0])
def test_pads_termination_and_swing(tmp_path, ohm):
    figures, output = pads_figures(ohm, tmp_path)
    assert figures["termination_ohm"][0] == pytest.approx(ohm, rel=1e-4), output
    # the bench's vtt rail has 5 ohm behind it and its line stand-in 23.6 ohm
    loaded = ohm + 5
    assert figures["swing_mv"][0] == pytest.approx(1000 * SUPPLY * loaded / (loaded + 500 + 23.6), abs=0.5)
