#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model_blocks import decks, measure, results  # noqa: E402
from model_blocks.measure import BlockError  # noqa: E402
from reaped import wait_reaped  # noqa: E402

BLOCK_FORMAT = "hebtime-rx block data 1"
TIMEOUT_S = 1800
SETTINGS_NAME = "lane_settings.txt"


class ModelBenchError(Exception):
    pass


def note(message):
    print(f"model: {message}", file=sys.stderr)


# SIMULATION

def simulate(directory, name, text):
    """Runs one deck in its own folder and returns its log and CPU-s; any ngspice error stops the bench."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(decks.SPICEINIT)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    for stale in directory.glob("*.raw"):
        stale.unlink()
    with open(directory / f"{name}.out", "w") as sink:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck.name], cwd=directory, stdout=sink,
                                   stderr=subprocess.STDOUT)
        done = wait_reaped(process, TIMEOUT_S, 0.2)
    if done is None:
        raise ModelBenchError(f"{name}: ngspice ran past {TIMEOUT_S} s; see {log}")
    returncode, usage = done
    output = log.read_text(errors="replace") if log.exists() else ""
    # A singular matrix in the operating point is only a warning when gmin stepping recovers it, so
    # the callers check that each run reached its stop time instead.
    trouble = [line.strip() for line in output.splitlines()
               if re.search(r"^\s*error|timestep too small|no such vector|could not find|unknown subckt|"
                            r"doAnalyses|run simulation\(s\) aborted", line, re.I)]
    if returncode != 0 or trouble:
        console = (directory / f"{name}.out").read_text(errors="replace").strip()
        detail = "; ".join(trouble[:3]) or console[-300:]
        raise ModelBenchError(f"{name}: ngspice failed (exit {returncode}): {detail}; see {log}")
    note(f"{name}: {usage.ru_utime:.0f} CPU-s and {usage.ru_maxrss / 1024:.0f} MB of ngspice")
    return output, usage.ru_utime


# BLOCK MEASUREMENTS

def pad_setting(directory, header, netlist, vdd, corner):
    output, seconds = simulate(directory, "pad", decks.pad_deck(header, netlist, vdd, corner))
    found = measure.figures(output)
    if not 0.1 < found.get("pad_gain", 0) < 1.5 or "pad_zero" not in found:
        raise ModelBenchError(f"the data pad passes {found.get('pad_gain')} of its source's swing")
    return (found["pad_zero"], found["pad_gain"]), seconds


def finished(vectors, stop, name):
    end = measure.vector(vectors, "time")[-1]
    if end < stop * 0.999:
        raise ModelBenchError(f"{name}: the run stopped at {end * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return vectors


def conversions(directory, header, netlist, vdd, corner, schedule, light, pad):
    text = decks.conversion_deck(header, netlist, vdd, corner, schedule, light, pad)
    _, seconds = simulate(directory, "conversion", text)
    vectors = finished(measure.read_raw(directory / "conversion.raw"), decks.sampling_edge(len(schedule)),
                       "conversion")
    pairs = [(slot, measure.conversion_sample(vectors, 0, decks.sampling_edge(n), vdd, decks.CONVERSION, light,
                                              slot.cal))
             for n, slot in enumerate(schedule) if slot.tag not in ("warmup", "settle")]
    return pairs, vectors, seconds


def zero_of(entries, range_):
    centre = entries[range_]["boundaries_mv"][results.REPORTED_TRIMS.index(results.TRIM_CENTRE)]
    return centre[results.SIGN_BOUNDARY]


def measure_conversion(directory, header, netlist, vdd, corner):
    """Curves of every range on a chain without the TDC's lines, then both level shifts on the whole
    chain at the range that calibration keeps, which also gives the TDC's thresholds."""
    pad, seconds = pad_setting(directory / "pad", header, netlist, vdd, corner)
    curve_pairs, vectors, more = conversions(directory / "curves", header, netlist, vdd, corner,
                                             decks.curve_schedule(), True, pad)
    seconds += more
    hold = results.hold_delay(vectors, vdd)
    entries, _, _ = results.range_curves(curve_pairs, results.PROVISIONAL_THRESHOLDS_PS)
    kept = results.kept_range(entries)
    tried = set()
    while True:
        tried.add(kept)
        # cal is converted again at about the trim that calibration will keep at this range
        cal = results.cal_levels(curve_pairs, entries)[kept][results.TRIM_CENTRE]
        cal_trim = results.calibrated_trim(entries[kept], cal)
        schedule = decks.shift_schedule(kept, zero_of(entries, kept), results.dither_inputs(entries[kept]["curve"]),
                                        cal_trim)
        shift_pairs, shift_vectors, more = conversions(directory / f"shifts_r{kept}", header, netlist, vdd, corner,
                                                       schedule, False, pad)
        seconds += more
        thresholds, _, _ = results.tdc_thresholds([s for slot, s in shift_pairs if slot.tag != "cal"])
        entries, _, _ = results.range_curves(curve_pairs, thresholds)
        final = results.kept_range(entries)
        # ranges whose zeros differ by less than the thresholds' own resolution are not worth a rerun
        if final == kept or final in tried or abs(zero_of(entries, kept)) - abs(zero_of(entries, final)) < 2.0:
            break
        note(f"calibration keeps range {final}, not {kept}: the level shifts are measured again at range {final}")
        kept = final
    block, figures, notes = results.conversion_results(curve_pairs, shift_pairs, kept)
    slews = results.crossing_slews(shift_vectors, vdd, decks.amplifier_stages(netlist), decks.sign_arbiter(netlist))
    ramps = ramp_waves(shift_vectors, shift_pairs, vdd, netlist)

    with open(directory / "conversion_samples.csv", "w") as handle:
        handle.write("range,tag,trim,lvl_up,lvl_dn,cal,vin_mv,lead_ps,lead_amp_ps,code\n")
        for slot, s in curve_pairs + shift_pairs:
            code = sum(s["bits"]) if s["bits"] else ""
            handle.write(f"{slot.range_},{slot.tag},{slot.trim},{int(slot.up)},{int(slot.down)},{int(slot.cal)},"
                         f"{s['vin_mv']:.2f},"
                         f"{s['lead_ps']:.2f},{s['lead_amp_ps']:.2f},{code}\n")
    return block, figures, notes, hold, slews, ramps, seconds


def ramp_waves(vectors, pairs, vdd, netlist):
    """The ramps of the unshifted conversions that spread over the TDC, with the longest of each side, and
    the longest edge of every time-amplifier stage in the same conversions.

    Only the waves that the ramps need later are kept, so that the run's other vectors can go.
    """
    moments = [sample["moment_ns"] * 1e-9 for slot, sample in pairs if slot.tag == "dither"]
    timings = results.ramp_timings(vectors, moments, vdd, decks.CONVERSION)
    stages = decks.amplifier_stages(netlist)
    edges = results.stage_timings(vectors, moments, vdd, decks.CONVERSION, stages, decks.amplifier_inputs(netlist))
    longest = results.longest_edges(edges)
    names = ["time"] + [f"v(x0.xvtc.{node})" for node in decks.RAMP_NODES] + ["v(x0.start)", "v(x0.stop)"]
    return {"waves": {name: measure.vector(vectors, name) for name in names},
            "longest": results.longest_ramps(timings), "stages": longest,
            "stage_inputs": results.stage_inputs(longest, stages, vdd)}


def measure_noise(directory, header, netlist, vdd, corner, range_, held, stage_inputs):
    """Track-mode noise at the hold capacitors and the precharged ramps, each crossing of the ramps, time
    amplifier and arbiter, and the clock buffer and one delay stage, as rms voltages at their nodes, and
    the noise current into each ramp node at its crossing as a density."""
    stage_cells = all(re.search(rf"^\s*\.subckt\s+{cell}\s", Path(netlist).read_text(), re.I | re.M)
                      for cell in ("clk_delay_inv", "clk_delay_tap"))
    data, clock = decks.noise_decks(header, netlist, vdd, corner, stage_cells)
    output, seconds = simulate(directory / "data", "noise", data)
    _, more = simulate(directory / "clock", "noise", clock)
    seconds += more
    crossing, more = simulate(directory / "crossings", "noise",
                              decks.crossing_noise_deck(header, netlist, vdd, corner, range_, held, stage_inputs))
    seconds += more
    gain = measure.figures(output).get("track_gain")
    if gain is None or not 0.5 < gain < 1.5:
        raise ModelBenchError(f"noise: the hold capacitors track the VTC input with gain {gain}")
    levels = measure.figures(crossing)
    off = [f"{name} at {levels.get(f'crossing_{name}')}" for name, _, _ in decks.CROSSINGS + decks.IDLE_RAMPS
           if abs(levels.get(f"crossing_{name}", np.inf) - vdd / 2) > 0.02 * vdd]
    if off:
        raise ModelBenchError(f"noise: the crossing servos left outputs off mid-rail ({', '.join(off)} V)")
    spectra = {}
    sources = [("held", "data"), ("buffer", "clock")] + [(name, "crossings") for name, _, _ in decks.CROSSINGS]
    sources += [(name, "data") for name, _ in decks.RESET_NODES]
    if stage_cells:
        sources.append(("stage", "clock"))
    for name, folder in sources:
        vectors = measure.read_raw(directory / folder / f"noise_{name}.raw")
        spectra[name] = measure.integrated_noise(measure.vector(vectors, "frequency"),
                                                 np.abs(measure.vector(vectors, "onoise_spectrum")))
    currents = {}
    for name in decks.SENSED:
        vectors = measure.read_raw(directory / "crossings" / f"noise_{name}_current.raw")
        currents[name] = measure.noise_density(measure.vector(vectors, "frequency"),
                                               np.abs(measure.vector(vectors, "onoise_spectrum")))
    return spectra, currents, levels, gain, stage_cells, seconds


def line_run(directory, header, netlist, vdd, corner, number):
    names = decks.LINE_DECKS[number]
    folder = directory / f"lines_{number}"
    _, seconds = simulate(folder, "clock", decks.clock_deck(header, netlist, vdd, corner, names))
    return finished(measure.read_raw(folder / "clock.raw"), decks.LINE_STOP, f"lines {', '.join(names)}"), seconds


def lane_path_run(directory, header, netlist, vdd, corner):
    _, seconds = simulate(directory, "lane_path", decks.lane_path_deck(header, netlist, vdd, corner))
    return finished(measure.read_raw(directory / "lane_path.raw"), decks.LANE_STOP, "lane_path"), seconds


def measure_clock(runs, lane, netlist, vdd, hold_delay_ps):
    """Figures of the fixed lines, from their runs merged on one time axis, and of the lane path."""
    chain, taps = decks.line_structure(netlist)
    vectors = runs[0][0]
    for more, _ in runs[1:]:
        vectors = measure.merged_runs(vectors, more)
    block, figures = results.clock_results(vectors, lane[0], vdd, chain, taps, hold_delay_ps)
    time_axis = measure.vector(vectors, "time")
    first = decks.SLEW_LINE
    slews = {"stage": measure.slew_at_crossings(
        time_axis, measure.vector(vectors, f"v(xline_{first}.{chain[len(chain) // 2]})"), vdd / 2)}
    if f"v(xbuffer_{first}.o2)" in vectors:
        slews["buffer"] = measure.slew_at_crossings(time_axis, measure.vector(vectors, f"v(xbuffer_{first}.o2)"),
                                                    vdd / 2)
    return block, figures, slews, len(chain) - 1, sum(seconds for _, seconds in runs) + lane[1]


def measure_blocks(directory, header, netlist, vdd, corner):
    directory = Path(directory)
    clock_folder = directory / "clock"

    # The conversion, noise and clock runs share nothing, so they run as two ngspice processes side
    # by side. The first line deck (2.3 GB) runs beside the light conversion decks alone, which keeps
    # the bench near 3.1 GB at its peak.
    def conversion_side():
        conversion = measure_conversion(directory / "conversion", header, netlist, vdd, corner)
        lines = [line_run(clock_folder, header, netlist, vdd, corner, number)
                 for number in range(1, len(decks.LINE_DECKS))]
        ramps = conversion[5]
        held = {side: timing["held"] for side, timing in ramps["longest"].items()}
        noise = measure_noise(directory / "noise", header, netlist, vdd, corner, conversion[1]["shift_range"], held,
                              ramps["stage_inputs"])
        return conversion, lines, noise

    def clock_side():
        line_0 = line_run(clock_folder, header, netlist, vdd, corner, 0)
        return line_0, lane_path_run(clock_folder, header, netlist, vdd, corner)

    with ThreadPoolExecutor(max_workers=2) as pool:
        first, second = pool.submit(conversion_side), pool.submit(clock_side)
        (conversion, conversion_figures, notes, hold, slews_chain, ramps, cpu_conversion), lines, noise = \
            first.result()
        line_0, lane = second.result()
    spectra, currents, levels, track_gain, stage_cells, cpu_noise = noise
    # every sub-lane's phase reaches its track switch as sub-lane 0's does
    clock, clock_figures, slews, stages, cpu_clock = measure_clock([line_0, *lines], lane, netlist, vdd, hold)

    lost = ", ".join(f"{name} {count} ({clock['startup_lost_edges'][name]})"
                     for name, count in clock["lost_edges"].items())
    notes.append(f"edges lost once each line was full, over {decks.DRIVEN_PERIODS} driven periods and a flush "
                 f"(and while its clock started): {lost}")
    if clock["lines_losing_clock"]:
        notes.append(f"the delay line loses the 800 MHz clock at codes {clock['lines_losing_clock']}: codes from "
                     f"{clock['first_continued_code']} on are printed but not usable, and the model samples them "
                     "on a data transition")
    notes.append("delay of every code, composed from the stage delays of the measured lines:")
    notes += ["  " + row for row in results.delay_table(clock)]
    with open(directory / "clock" / "delay_map.csv", "w") as handle:
        handle.write("code,rising_ps,falling_ps,duty_pct,usable\n")
        for code in range(results.CODES):
            handle.write(f"{code},{clock['delay_rising_ps'][code]:.2f},{clock['delay_falling_ps'][code]:.2f},"
                         f"{clock['duty_pct'][code]:.3f},{int(code < clock['first_continued_code'])}\n")
    # Each ramp is timed again up to the trip point that its noise run found.
    trips = {side: levels.get(f"level_{side}") for side in decks.RAMP_CURRENTS}
    if any(level is None for level in trips.values()):
        raise ModelBenchError("noise: the ramps' trip points were not printed")
    timed = {side: results.ramp_timings(ramps["waves"], [ramps["longest"][side]["moment"]], vdd, decks.CONVERSION,
                                        trips)[side][0] for side in decks.RAMP_CURRENTS}
    reset = {side: spectra[f"{side}_reset"] for side in decks.RAMP_CURRENTS}
    parts = results.ramp_noise(timed, currents, levels, reset)
    amplifier_stages = decks.amplifier_stages(netlist)
    amplifier = results.stage_noise(ramps["stages"], amplifier_stages, currents, levels)
    terms, noise_mv, times = results.noise_terms(spectra, track_gain, slews_chain, conversion["vtc_gain_ps_per_mv"],
                                                 conversion["time_amp_gain"], parts, amplifier)
    notes.append("time-amplifier stages (longest edge in ps, jitter in ps): " + ", ".join(
        f"{node} {ramps['stages'][node]['duration'] * 1e12:.1f} {amplifier[node] * 1e12:.3f}"
        for node, _ in amplifier_stages)
        + "; in slow mode, " + ", ".join(f"{kind} stage {levels.get(f'current_{kind}', float('nan')) * 1e6:.1f} uA "
                                         f"with its input at {ramps['stage_inputs'][kind]:.3f} V"
                                         for kind in ("fall", "rise")))
    for side in decks.RAMP_CURRENTS:
        part, timing = parts[side], timed[side]
        notes.append(f"{side} ramp: {part['duration_s'] * 1e12:.1f} ps from release to its trip point at "
                     f"{timing['level']:.3f} V (longest of the conversions over the TDC, held at "
                     f"{timing['held'][0]:.3f} and {timing['held'][1]:.3f} V), {part['current_a'] * 1e6:.1f} uA there "
                     f"at the operating point, slew {timing['slew'] * 1e-9:.2f} mV/ps, so "
                     f"{part['capacitance_f'] * 1e15:.1f} fF; current noise {part['current_s'] * 1e12:.3f} ps, "
                     f"precharge reset {spectra[f'{side}_reset'] * 1e3:.3f} mV or {part['reset_s'] * 1e12:.3f} ps")
    notes.append(f"noise {noise_mv:.3f} mV rms at the VTC input, the sum in power of: hold {terms['hold']:.3f} mV "
                 f"(track-mode .noise across the hold capacitors over the tracking gain {track_gain:.3f}); "
                 f"ramps and threshold inverters {terms['ramp']:.3f} mV ({times['ramp']:.3f} ps of VTC lead: "
                 f"current noise over each ramp's own duration {times['ramp_current']:.3f} ps, precharge reset "
                 f"{times['ramp_reset']:.3f} ps, threshold inverters {times['ramp_inverter']:.3f} ps); "
                 f"time amplifier {terms['ta']:.3f} mV ({times['ta']:.3f} ps at its output, each stage's current "
                 f"noise over its own edge); sign arbiter {terms['arbiter']:.3f} mV ({times['arbiter']:.3f} ps); the "
                 f"inverters and arbiter as .noise from 1 MHz to 100 GHz at each crossing over its slew, through "
                 f"{conversion['vtc_gain_ps_per_mv']:.3f} ps/mV and a time-amplifier gain of "
                 f"{conversion['time_amp_gain']:.2f}; the TDC's delay stages are left out")
    if "buffer" not in slews:
        raise ModelBenchError("the clock buffer has no node o2 to take its slew from")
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
             **conversion, "noise_mv_rms": noise_mv, "noise_terms_mv_rms": terms, "jitter_ps_rms": jitter, **clock,
             "hold_delay_ps": hold}
    figures = {**conversion_figures, **{f"noise_{name}_mv_rms": value for name, value in terms.items()},
               **{f"noise_{name}_ps": times[name] for name in ("ramp_current", "ramp_reset", "ramp_inverter")},
               **{f"ramp_{side}_duration_ps": parts[side]["duration_s"] * 1e12 for side in decks.RAMP_CURRENTS},
               **clock_figures, "block_cpu_s": cpu_conversion + cpu_noise + cpu_clock}
    return block, figures, notes


# MODEL, TRAINING AND EYE

def channel_responses(directory, header, netlist, vdd, corner):
    from model import pulse

    try:
        responses = pulse.responses(header, netlist, directory / "channel", vdd=vdd, corner=corner)
    except pulse.ResponseError as error:
        raise ModelBenchError(f"channel responses: {error}")
    response_path = directory / "responses.json"
    response_path.write_text(json.dumps(responses) + "\n")
    return response_path


def build_frontend(directory, block_path, response_path):
    from model.frontend import FrontEnd, FrontEndError

    try:
        frontend = FrontEnd.from_measurements(block_path, response_path)
    except FrontEndError as error:
        raise ModelBenchError(f"front end: {error}")
    path = directory / "frontend.json"
    frontend.save(path)
    return frontend, path


def train_logic(frontend_path, workdir):
    from logic.training import TrainingError, train

    # The cocotb runner hands this process's sys.path to the simulator's Python, which must find the
    # harness module there.
    harness = str(ROOT / "benches" / "logic")
    if harness not in sys.path:
        sys.path.insert(0, harness)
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

    try:
        result = eye.trained_eye(frontend, trained)
    except Exception as error:
        raise ModelBenchError(f"statistical eye: {error}")
    for key in ("width_ui", "height_mv"):
        if not isinstance(result.get(key), (int, float)) or not np.isfinite(result[key]):
            raise ModelBenchError(f"statistical eye: {key} is {result.get(key)!r}")
    return result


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

    # the channel's responses need no block data, so their run goes beside the block runs
    with ThreadPoolExecutor(max_workers=1) as pool:
        channel = pool.submit(channel_responses, work, header, netlist, vdd, corner)
        try:
            block, figures, notes = measure_blocks(work, header, netlist, vdd, corner)
        except (BlockError, decks.DeckError) as error:
            raise ModelBenchError(str(error))
        response_path = channel.result()
    block_path = work / "block_data.json"
    block_path.write_text(json.dumps(block, indent=1) + "\n")
    for line in notes:
        note(line)

    frontend, frontend_path = build_frontend(work, block_path, response_path)
    trained = train_logic(frontend_path, work / "training")
    note(f"trained: range {trained['range']}, trim {trained['trim']}, delay {trained['delay']}, "
         f"thresholds {trained['thresholds']}, status {trained.get('status')}, {trained.get('words')} words, "
         f"{trained.get('mission_errors')} errors in mission")
    eye = statistical_eye(frontend, trained)
    for line in eye.get("assumptions", []):
        note(line)
    settings = write_settings(directory / SETTINGS_NAME, trained)
    return {"figures": {"eye_width_ui": eye["width_ui"], "eye_height_mv": eye["height_mv"],
                        "noise_mv_rms": eye.get("noise_mv_rms", block["noise_mv_rms"]),
                        "jitter_ps_rms": eye.get("jitter_ps_rms", block["jitter_ps_rms"])},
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
