import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402
import pulse  # noqa: E402
import vectfit  # noqa: E402
from frontend import FrontEnd  # noqa: E402

UI = pulse.UI
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def rc_waves(tau_rc=80e-12, swing=0.3, coupling=0.02, idle=0.75):
    """Victim and neighbour steps with first-order edges, one window each, as the response deck makes them."""
    time = np.arange(0, pulse.FIRST_EDGE + 6 * pulse.WINDOW, 1e-12)
    wave = np.full(time.size, idle)
    for name in pulse.LINES:
        rise, fall = pulse.edges(name)
        up = np.clip(time - rise, 0, None)
        down = np.clip(time - fall, 0, None)
        if name == "v":
            wave += swing * ((1 - np.exp(-up / tau_rc)) * (time > rise) - (1 - np.exp(-down / tau_rc)) * (time > fall))
        else:
            sign = 1 if name == "a1" else -1
            # a derivative-shaped coupling that leaves no lasting offset
            wave += sign * coupling * (up / tau_rc * np.exp(-up / tau_rc) - down / tau_rc * np.exp(-down / tau_rc))
    return time, wave


# STEP TO SYMBOL RESPONSE

def test_first_order_step_gives_the_analytic_symbol_response():
    tau_rc, swing = 80e-12, 0.3
    time, wave = rc_waves(tau_rc, swing)
    result = pulse.responses_from_waves(time, wave, np.full(time.size, 0.9))
    assert result["swing_mv"] == pytest.approx(300, abs=0.5)
    assert result["pad_delay_ps"] == pytest.approx(tau_rc * np.log(2) * 1e12, abs=1.0)
    assert result["dc_mv"] == pytest.approx(0.75e3 - 150 - 900, abs=0.5)     # the victim idles high

    tau = result["start_ui"] + np.arange(len(result["victim_mv"])) / result["phases_per_ui"]
    since = tau * UI + tau_rc * np.log(2)

    def step(t):
        return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau_rc), 0.0)

    expected = 1e3 * swing / 2 * (step(since) - step(since - UI))
    assert np.allclose(result["victim_mv"], expected, atol=0.5)


def test_crosstalk_keeps_its_sign():
    time, wave = rc_waves(coupling=0.02)
    result = pulse.responses_from_waves(time, wave, np.full(time.size, 0.9))
    first, second = (np.array(n) for n in result["neighbours_mv"])
    assert first.max() == pytest.approx(10 * np.exp(-1), abs=0.3)
    assert np.allclose(first, -second, atol=1e-9)
    assert abs(first.sum()) < abs(first).sum() * 0.05


def test_symbol_responses_add_up_to_half_the_swing():
    time, wave = rc_waves()
    result = pulse.responses_from_waves(time, wave, np.full(time.size, 0.9))
    victim = np.array(result["victim_mv"])
    phases = result["phases_per_ui"]
    for phase in range(0, phases, 5):
        assert victim[phase::phases].sum() == pytest.approx(150, abs=0.5)


def test_flat_victim_fails():
    time = np.arange(0, pulse.FIRST_EDGE + 6 * pulse.WINDOW, 1e-12)
    with pytest.raises(pulse.ResponseError, match="never crosses"):
        pulse.responses_from_waves(time, np.full(time.size, 0.9), np.full(time.size, 0.9))


def test_short_window_fails():
    grid = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(pulse.ResponseError, match="window ends"):
        pulse.symbol_response(grid, np.ones(grid.size), 0.0)


def test_missing_files_fail(tmp_path):
    with pytest.raises(pulse.ResponseError, match="header"):
        pulse.responses(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path, vdd=1.8)
    (tmp_path / "garbled.txt").write_text("1 2 3\n")
    with pytest.raises(pulse.ResponseError):
        pulse.read_columns(tmp_path / "garbled.txt", 2)


def test_vtc_ports_are_tied_by_name():
    ports = ["vin", "vref", "clk", "cal"] + [f"trim{k}" for k in range(5)] + ["range0", "range1", "lvl_up", "lvl_dn",
                                                                               "start", "stop", "vdd", "vss"]
    line = pulse.vtc_line("vtc0", ports, tracking=True)
    assert line.split()[1:4] == ["pad_data", "vref", "0"]
    assert pulse.vtc_line("vtc1", ports, tracking=False).split()[3] == "vdd_rx"
    with pytest.raises(pulse.ResponseError, match="no tie"):
        pulse.vtc_line("vtc0", ports + ["bias"], tracking=True)


# LADDER PULSE AGAINST AN FFT OF ITS S21

def ladder_step(section, directory):
    rise, fall = 1e-9, 9e-9
    deck = [".title victim step between 50 ohm ports", channel.spice_text(section),
            pulse.source("v", rise, fall, 1.0), f"rsrc src_v near_v {channel.PORT_OHM}"]
    for port in ("near_a1", "near_a2", "near_clk", "far_a1", "far_v", "far_a2", "far_clk"):
        deck.append(f"r_{port} {port} 0 {channel.PORT_OHM}")
    deck += ["xline near_a1 near_v near_a2 near_clk far_a1 far_v far_a2 far_clk interposer",
             ".control", "set num_threads=1", "tran 1p 17n 0 1p", "wrdata step.txt v(far_v)", ".endc", ".end"]
    pulse.run_ngspice(directory, "\n".join(deck) + "\n", name="step.sp", timeout=300)
    time, (far,) = pulse.read_columns(directory / "step.txt", 1)
    return pulse.step_response(time, far, rise, fall)


def fft_pulse(section, directory, times):
    """Far-end voltage of a one-UI pulse of 1 V behind 50 ohm, from the ladder's S21 and the source spectrum."""
    spacing, count = 25e6, 1600
    frequency, s = vectfit.ladder_s(section, directory, vectfit.ac_sweep(spacing, spacing * count, count))
    s21 = np.concatenate([[2 * channel.PORT_OHM / (2 * channel.PORT_OHM + section.r_dc * section.length)],
                          s[:, 4, 1]])
    frequency = np.concatenate([[0.0], frequency])
    source = UI * np.sinc(frequency * UI) * np.sinc(frequency * pulse.EDGE) * np.exp(-1j * np.pi * frequency * UI)
    size = 16 * count
    wave = np.fft.irfft(s21 / 2 * source, n=size) * size * spacing
    return np.interp(times, np.arange(size) / (size * spacing), wave)


@needs_ngspice
def test_ladder_pulse_matches_an_fft_of_s21(tmp_path):
    section = channel.fit()
    grid, step, final = ladder_step(section, tmp_path)
    tau, symbol = pulse.symbol_response(grid, step, 0.0, start_ui=0)
    expected = fft_pulse(section, tmp_path, tau * UI) / 2
    error = np.abs(symbol - expected).max()
    print(f"ladder pulse against the FFT of S21: largest error {error * 1e3:.2f} mV of {symbol.max() * 1e3:.1f} mV")
    # 1 % of the main cursor
    assert error < 0.01 * symbol.max()
    assert final == pytest.approx(2 * channel.PORT_OHM / (2 * channel.PORT_OHM + section.r_dc * section.length) / 2,
                                  rel=1e-3)


@needs_ngspice
def test_responses_through_stand_in_terminations(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "benches/behavioural/tx_driver.spice").read_text()
                       + (ROOT / "benches/behavioural/rx_pad.spice").read_text())
    monkeypatch.chdir(tmp_path)
    result = pulse.responses("header.spice", "cells.spice", "run", vdd=1.8, corner="stand-ins", load_vtc=False)
    section = channel.fit()
    swing = 1.8 * 100 / (500 + 100 + section.r_dc * section.length)
    assert result["swing_mv"] == pytest.approx(swing * 1e3, rel=0.01)
    assert abs(result["dc_mv"]) < 1.0

    # an aggressor's rising edge pulls the victim's far end down first (inductive coupling)
    first = np.array(result["neighbours_mv"][0])
    assert first[np.argmax(np.abs(first) > 0.5 * np.abs(first).max())] < 0
    assert np.allclose(first, result["neighbours_mv"][1], atol=0.05)

    model = FrontEnd.from_measurements(block_data(), result)
    bits = np.arange(100, 400)
    levels = model.sampled_mv(bits, delay=13)
    assert np.all((levels > 0) == (model.transmitted(bits) == 1))
    json.dumps(result)


def block_data():
    sys.path.insert(0, str(ROOT / "tests"))
    from test_model_frontend import block_data as example
    return example()
