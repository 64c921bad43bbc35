#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model_blocks import decks, measure, results  # noqa: E402
from model_blocks.measure import BlockError  # noqa: E402

BLOCK_FORMAT = "hebtime-rx block data 1"
RANGES = [0, 1, 2, 3]    # chain k converts at range RANGES[k]
TIMEOUT_S = 1800
SETTINGS_NAME = "lane_settings.txt"


class ModelBenchError(Exception):
    pass


def note(message):
    print(f"model: {message}", file=sys.stderr)


# SIMULATION

def simulate(directory, name, text):
    """Runs one deck in its own folder and returns its log; any ngspice error stops the bench."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(decks.SPICEINIT)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    for stale in directory.glob("*.raw"):
        stale.unlink()
    started = time.process_time()
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelBenchError(f"{name}: ngspice ran past {TIMEOUT_S} s; see {log}")
    output = log.read_text(errors="replace") if log.exists() else ""
    trouble = [line.strip() for line in output.splitlines()
               if re.search(r"^\s*error|timestep too small|singular matrix|no such vector|could not find|"
                            r"unknown subckt|doAnalyses", line, re.I)]
    if result.returncode != 0 or trouble:
        detail = "; ".join(trouble[:3]) or result.stderr.strip()[-300:]
        raise ModelBenchError(f"{name}: ngspice failed (exit {result.returncode}): {detail}; see {log}")
    seconds = measure.figures(output).get("total cpu time (seconds)")
    cpu = re.findall(r"Total CPU time \(seconds\) = ([0-9.]+)", output)
    seconds = float(cpu[-1]) if cpu else time.process_time() - started
    note(f"{name}: {seconds:.0f} CPU-s of ngspice")
    return output, seconds


# BLOCK MEASUREMENTS

def measure_conversion(directory, header, netlist, vdd, corner):
    text, schedules = decks.conversion_deck(header, netlist, vdd, corner, RANGES)
    _, seconds = simulate(directory, "conversion", text)
    vectors = measure.read_raw(directory / "conversion.raw")
    samples = []
    for chain, schedule in enumerate(schedules):
        pairs = []
        for index, slot in enumerate(schedule):
            if slot.tag == "warmup":
                continue
            moment = decks.sampling_edge(chain, index)
            pairs.append((slot, measure.conversion_sample(vectors, chain, moment, vdd, decks.CONVERSION)))
        samples.append(pairs)
    block, figures, notes = results.conversion_results(samples, RANGES)
    delays = results.hold_delays(vectors, vdd, decks.CHAINS)
    with open(directory / "conversion_samples.csv", "w") as handle:
        handle.write("chain,range,tag,trim,vin_mv,lead_ps,lead_amp_ps,code\n")
        for chain, pairs in enumerate(samples):
            for slot, s in pairs:
                handle.write(f"{chain},{RANGES[chain]},{slot.tag},{slot.trim},{s['vin_mv']:.2f},{s['lead_ps']:.2f},"
                             f"{s['lead_amp_ps']:.2f},{sum(s['bits'])}\n")
    return block, figures, notes, delays, seconds


def measure_noise(directory, header, netlist, vdd, corner):
    stage_cells = all(re.search(rf"^\s*\.subckt\s+{cell}\s", Path(netlist).read_text(), re.I | re.M)
                      for cell in ("clk_delay_inv", "clk_delay_tap"))
    output, seconds = simulate(directory, "noise", decks.noise_deck(header, netlist, vdd, corner, stage_cells))
    gain = measure.figures(output).get("track_gain")
    if gain is None or not 0.5 < gain < 1.5:
        raise ModelBenchError(f"noise: the hold capacitors track the VTC input with gain {gain}")
    spectra = {}
    for name in ("held", "buffer") + (("stage",) if stage_cells else ()):
        vectors = measure.read_raw(directory / f"noise_{name}.raw")
        spectra[name] = measure.integrated_noise(measure.vector(vectors, "frequency"),
                                                 np.abs(measure.vector(vectors, "onoise_spectrum")))
    return spectra, gain, stage_cells, seconds


def measure_clock(directory, header, netlist, vdd, corner, hold_delays_ps):
    _, seconds = simulate(directory, "clock", decks.clock_deck(header, netlist, vdd, corner))
    vectors = measure.read_raw(directory / "clock.raw")
    applied = [decks.code_applied(c) for c in range(decks.DELAY_CODES)]
    block, figures = results.clock_results(vectors, vdd, applied, decks.PERIOD, decks.HOLD_PERIODS, hold_delays_ps)
    time_axis = measure.vector(vectors, "time")
    slews = {}
    for name, node in (("buffer", "v(xbuffer.o2)"), ("stage", "v(xline.n16)")):
        if node.lower() in vectors:
            slews[name] = measure.slew_at_crossings(time_axis, measure.vector(vectors, node), vdd / 2)
    return block, figures, slews, seconds


def line_stages(netlist):
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+clk_delay\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise ModelBenchError("the netlist has no clk_delay")
    return len(re.findall(r"^\s*x\S*\s.*\bclk_delay_(?:inv|driver)\s*$", body.group(0), re.I | re.M))


def measure_blocks(directory, header, netlist, vdd, corner):
    directory = Path(directory)
    conversion, conversion_figures, notes, hold, cpu_conversion = measure_conversion(
        directory / "conversion", header, netlist, vdd, corner)
    spectra, track_gain, stage_cells, cpu_noise = measure_noise(directory / "noise", header, netlist, vdd, corner)
    clock, clock_figures, slews, cpu_clock = measure_clock(directory / "clock", header, netlist, vdd, corner, hold)

    noise_mv = spectra["held"] / track_gain * 1e3
    notes.append(f"noise {noise_mv:.3f} mV rms: track-mode .noise across the hold capacitors from 1 MHz to "
                 "100 GHz, referred to the VTC input by the tracking gain; ramp, time amplifier and arbiter noise "
                 "after the hold is left out")
    if "buffer" not in slews:
        raise ModelBenchError("the clock buffer has no node o2 to take its slew from")
    stages = line_stages(netlist)
    if stage_cells and "stage" in slews:
        jitter = results.jitter_ps(spectra["buffer"], slews["buffer"], spectra["stage"], slews["stage"], stages)
        notes.append(f"jitter {jitter:.3f} ps rms: .noise of the clock buffer and of one delay stage, each held at "
                     f"its crossing, over its slew, with {stages} line stages and {results.OTHER_STAGES} more "
                     "for the divider, timing generator and VTC clock, independent")
    else:
        jitter = results.jitter_ps(spectra["buffer"], slews["buffer"], spectra["buffer"], slews["buffer"], stages)
        notes.append(f"jitter {jitter:.3f} ps rms: every stage taken as noisy as the clock buffer, because the "
                     "delay stage could not be simulated alone")

    block = {"format": BLOCK_FORMAT, "corner": corner, "source": "schematic",
             "conversion": conversion["conversion"], "level_shift": conversion["level_shift"],
             "time_amp_gain": conversion["time_amp_gain"], "noise_mv_rms": noise_mv, "jitter_ps_rms": jitter,
             **clock, "tdc_thresholds_ps": conversion["thresholds_ps"], "hold_delay_ps": hold}
    figures = {**conversion_figures, **clock_figures, "noise_mv_rms": noise_mv, "jitter_ps_rms": jitter,
               "block_cpu_s": cpu_conversion + cpu_noise + cpu_clock}
    return block, figures, notes


# MODEL, TRAINING AND EYE

def build_frontend(directory, block_path, header, netlist, vdd, corner):
    from model import pulse
    from model.frontend import FrontEnd, FrontEndError

    try:
        responses = pulse.responses(header, netlist, directory / "channel", vdd=vdd, corner=corner)
    except pulse.ResponseError as error:
        raise ModelBenchError(f"channel responses: {error}")
    response_path = directory / "responses.json"
    response_path.write_text(json.dumps(responses) + "\n")
    try:
        frontend = FrontEnd.from_measurements(block_path, response_path)
    except FrontEndError as error:
        raise ModelBenchError(f"front end: {error}")
    path = directory / "frontend.json"
    frontend.save(path)
    return frontend, path


def train_logic(frontend_path, workdir):
    from logic.training import TrainingError, train

    try:
        trained = train(frontend_path, workdir)
    except TrainingError as error:
        raise ModelBenchError(f"training: {error}")
    for key, count in (("range", 4), ("trim", 4), ("thresholds", 16)):
        if len(trained.get(key, [])) != count:
            raise ModelBenchError(f"training returned {key} = {trained.get(key)}")
    return trained


def statistical_eye(frontend, trained):
    from model import eye

    return eye.trained_eye(frontend, trained)


def write_settings(path, trained):
    lines = ["# lane settings trained on the model"]
    lines += [f"threshold {h} {int(v)}" for h, v in enumerate(trained["thresholds"])]
    lines += [f"trim {k} {int(v)}" for k, v in enumerate(trained["trim"])]
    lines += [f"range {k} {int(v)}" for k, v in enumerate(trained["range"])]
    lines.append(f"delay {int(trained['delay'])}")
    for name, value, top in ([("threshold", v, 31) for v in trained["thresholds"]]
                             + [("trim", v, 31) for v in trained["trim"]]
                             + [("range", v, 3) for v in trained["range"]] + [("delay", trained["delay"], 63)]):
        if not 0 <= int(value) <= top:
            raise ModelBenchError(f"training returned {name} {value}, outside 0 to {top}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ENTRY POINT

def run_model(directory, *, header, netlist, corner, vdd):
    """Block runs at the corner, the model built from them, the RTL trained on it, and its eye."""
    directory = Path(directory).resolve()
    work = directory / "model"
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path, name in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise ModelBenchError(f"the {name} {path} is missing")

    try:
        block, figures, notes = measure_blocks(work, header, netlist, vdd, corner)
    except (BlockError, decks.DeckError) as error:
        raise ModelBenchError(str(error))
    block_path = work / "block_data.json"
    block_path.write_text(json.dumps(block, indent=1) + "\n")
    for line in notes:
        note(line)

    frontend, frontend_path = build_frontend(work, block_path, header, netlist, vdd, corner)
    for line in frontend.assumptions():
        note(line)
    trained = train_logic(frontend_path, work / "training")
    note(f"trained: range {trained['range']}, trim {trained['trim']}, delay {trained['delay']}, "
         f"status {trained.get('status')}, {trained.get('words')} words")
    eye = statistical_eye(frontend, trained)
    settings = write_settings(directory / SETTINGS_NAME, trained)
    return {"figures": {"eye_width_ui": eye["width_ui"], "eye_height_mv": eye["height_mv"],
                        "noise_mv_rms": block["noise_mv_rms"], "jitter_ps_rms": block["jitter_ps_rms"]},
            "settings": settings, "frontend": frontend_path, "training": trained, "blocks": block_path,
            "block_figures": figures}


def main():
    started = time.time()
    environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "vdd")}
    missing = [f"SIGNOFF_{name.upper()}" for name, value in environment.items() if not value]
    if missing:
        note(f"{', '.join(missing)} not set")
        return 1
    try:
        vdd = float(environment["vdd"])
        outcome = run_model(environment["dir"], header=environment["header"], netlist=environment["netlist"],
                            corner=os.environ.get("SIGNOFF_CORNER", "unnamed"), vdd=vdd)
    except (ModelBenchError, ValueError) as error:
        note(str(error))
        return 1
    for name, value in outcome["block_figures"].items():
        print(f"{name} = {value:.6g}")
    for name, value in outcome["figures"].items():
        print(f"{name} = {value:.6g}")
    note(f"{time.time() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
