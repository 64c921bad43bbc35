import json
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.frontend import FrontEnd  # noqa: E402

RANGES = 4
SUBLANES = 4
BOUNDARIES = 7
TRIM_CENTRE = 16
LIMITS = ("max_words", "mission_words", "settle_words", "adapt_words", "lock_timeout", "stage_timeout",
          "sweep_top", "reset_at_word", "stop_above")


class TrainingError(RuntimeError):
    pass


def quarter_codes(boundaries_mv, voltage_mv):
    """Unshifted quarter codes of a voltage: boundary k sits at 4k + 2, straight-line fit beyond the ends."""
    boundaries_mv = np.asarray(boundaries_mv, dtype=float)
    positions = 4 * np.arange(BOUNDARIES) + 2
    slope, intercept = np.polyfit(boundaries_mv, positions, 1)
    voltage_mv = np.asarray(voltage_mv, dtype=float)
    inside = np.interp(voltage_mv, boundaries_mv, positions)
    outside = intercept + slope * voltage_mv
    beyond = (voltage_mv < boundaries_mv[0]) | (voltage_mv > boundaries_mv[-1])
    return np.where(beyond, outside, inside)


def shift_table(frontend):
    """Each level shift's boundaries in unshifted quarter codes, entry 14r + 7s + k, s = 0 for lvl_up."""
    table = []
    for r in range(RANGES):
        for up in (True, False):
            values = []
            for k in range(SUBLANES):
                plain = frontend.boundaries_mv(k, range_=r, trim=TRIM_CENTRE)
                shifted = frontend.boundaries_mv(k, range_=r, trim=TRIM_CENTRE, lvl_up=up, lvl_dn=not up)
                values.append(quarter_codes(plain, shifted))
            mean = np.mean(values, axis=0)
            if not np.all(np.isfinite(mean)):
                raise TrainingError(f"a level shift of range {r} has no finite boundaries")
            entries = np.rint(mean).astype(int)
            # The register holds a signed byte, so a shift beyond it is written at the end of its reach
            # and the thresholds of that range sit short of the shifted levels.
            if np.any(entries < -128) or np.any(entries > 127):
                print(f"training: a level shift of range {r} lies beyond the table's reach and is held at its end: "
                      f"{entries.tolist()}")
            table += np.clip(entries, -128, 127).tolist()
    return table


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise TrainingError("no RTL sources")
    return rtl + [HERE / "tb_training.sv"]


# The testbench takes the logic's port declarations from the RTL testbenches' folder.
INCLUDES = [ROOT / "tests" / "rtl"]


# The runner sets the simulator's PYTHONPATH to this process's sys.path and
# drops any PYTHONPATH given in extra_env, so the harness folder goes on
# sys.path for the run and comes off again afterwards.
@contextmanager
def harness_path():
    saved = list(sys.path)
    sys.path[:0] = [str(HERE), str(ROOT)]
    try:
        yield
    finally:
        sys.path[:] = saved


def train(frontend_path, workdir, **limits):
    """Trains the RTL on a saved front end in Icarus and returns the settings it reached."""
    unknown = set(limits) - set(LIMITS)
    if unknown:
        raise TrainingError(f"unknown limits {sorted(unknown)}")
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    frontend_path = Path(frontend_path).resolve()
    frontend = FrontEnd.load(frontend_path)

    config_path = workdir / "training_config.json"
    result_path = workdir / "training_result.json"
    result_path.unlink(missing_ok=True)
    config = {"frontend": str(frontend_path), "workdir": str(workdir), "shift_table": shift_table(frontend),
              "limits": limits}
    config_path.write_text(json.dumps(config, indent=1) + "\n")

    runner = get_runner("icarus")
    build = workdir / "build"
    try:
        runner.build(sources=sources(), includes=INCLUDES, hdl_toplevel="tb_training", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=workdir / "build.log")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"the Icarus build failed ({error}), see {workdir / 'build.log'}") from error
    try:
        with harness_path():
            runner.test(test_module="harness", hdl_toplevel="tb_training", build_dir=build, test_dir=workdir,
                        extra_env={"HEBTIME_TRAINING_CONFIG": str(config_path)}, log_file=workdir / "simulation.log")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"the cocotb run failed ({error}), see {workdir / 'simulation.log'}") from error
    if not result_path.exists():
        raise TrainingError(f"the cocotb run left no result, see {workdir / 'simulation.log'}")
    return json.loads(result_path.read_text())
