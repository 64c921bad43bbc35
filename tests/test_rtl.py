import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
TOP = "hebtime_rx_logic"
RESULT = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, timeout=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{' '.join(map(str, command))} failed:\n{output}"
    return output


def run_bench(bench, tmp_path, defines=()):
    assert RTL, "no RTL sources"
    image = tmp_path / f"{bench}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-I", BENCHES, "-o", image, *defines, *RTL, BENCHES / f"{bench}.sv"],
        tmp_path)
    output = run([tool("vvp"), "-n", image], tmp_path)
    counts = RESULT.findall(output)
    assert len(counts) == 1, f"no pass/fail line from {bench}:\n{output}"
    passed, failed = map(int, counts[0])
    return passed, failed, output


def test_thermometer_to_binary(tmp_path):
    passed, failed, output = run_bench("tb_thermometer", tmp_path)
    assert failed == 0, output
    assert passed == 132


def test_dfe_against_sequential_model(tmp_path):
    passed, failed, output = run_bench("tb_dfe", tmp_path)
    assert failed == 0, output
    assert passed == 4000 + 16


# Clock-tree latency of up to about 2 UI either way keeps the bit order.
@pytest.mark.parametrize("latency_ns", ["0.0", "-1.2", "1.2"])
def test_capture_order(tmp_path, latency_ns):
    passed, failed, output = run_bench(
        "tb_capture", tmp_path, defines=["-P", f"tb_capture.CLOCK_LATENCY={latency_ns}"]
    )
    assert failed == 0, output
    assert passed > 1500


# Beyond the bank windows the order must break, or the bench proves nothing.
def test_capture_order_breaks_outside_window(tmp_path):
    passed, failed, output = run_bench(
        "tb_capture", tmp_path, defines=["-P", "tb_capture.CLOCK_LATENCY=2.2"]
    )
    assert failed > 100, output


def test_reset_and_registers(tmp_path):
    passed, failed, output = run_bench("tb_reset", tmp_path)
    assert failed == 0, output
    assert passed > 4000


def test_prbs_generator_and_checker(tmp_path):
    passed, failed, output = run_bench("tb_prbs", tmp_path)
    assert failed == 0, output
    assert passed > 450


def test_calibration_against_reference_search(tmp_path):
    passed, failed, output = run_bench("tb_calibration", tmp_path)
    assert failed == 0, output
    assert passed > 450


# The short shifts leave the outer zeros or the outer ones in an end code.
@pytest.mark.parametrize("up_mv, down_mv", [("105.0", "-135.0"), ("105.0", "-60.0"), ("60.0", "-135.0")])
def test_threshold_adaptation_with_unequal_shifts(tmp_path, up_mv, down_mv):
    passed, failed, output = run_bench(
        "tb_adaptation", tmp_path,
        defines=["-P", f"tb_adaptation.SHIFT_UP={up_mv}", "-P", f"tb_adaptation.SHIFT_DOWN={down_mv}"],
    )
    assert failed == 0, output
    assert passed == 32


def test_phase_sweep_runs_and_centres(tmp_path):
    passed, failed, output = run_bench("tb_sweep", tmp_path)
    assert failed == 0, output
    assert passed > 30000


def test_verilator_lint(tmp_path):
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *RTL], tmp_path)


def test_yosys_synthesis(tmp_path):
    sources = " ".join(str(path) for path in RTL)
    output = run(
        [tool("yosys"), "-p", f"read_slang {sources} --top {TOP}; synth -top {TOP}; check -assert"],
        tmp_path,
    )
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+", output, re.MULTILINE))
    assert flops > 1000, output[-3000:]


def test_one_module_per_file():
    for path in RTL:
        text = path.read_text()
        first = text.splitlines()[0]
        assert re.fullmatch(r"// [A-Z][^.]*\.", first), f"{path.name}: first line is not one short sentence"
        modules = re.findall(r"^module\s+(\w+)", text, re.MULTILINE)
        assert modules == [path.stem], f"{path.name}: modules {modules}"


# LOGIC BENCH TRACE
def logic_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clock_stops_found_in_a_trace():
    stops, starts, delay = logic_bench().clock_stops(ROOT / "tests" / "cases" / "clock_stop_trace.csv")
    assert stops.tolist() == [4] and starts.tolist() == [8]
    assert delay[stops[0] - 1] == 41 and delay[starts[0]] == 40
    assert delay.tolist()[:3] == [39, 40, 40]


@pytest.mark.filterwarnings("ignore:genfromtxt")
@pytest.mark.parametrize("text", [
    "",
    "word,delay\n1,40\n2,41\n",
    "word,delay,clk_word_running\n1,40,1\n2,41,2\n",
    "word,delay,clk_word_running\n1,40,1\n2,64,0\n",
    "word,delay,clk_word_running\n1,40,1\n2,,0\n",
])
def test_clock_stops_refuses_a_garbled_trace(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(Exception):
        logic_bench().clock_stops(path)


def test_clock_stops_needs_the_trace():
    with pytest.raises(OSError):
        logic_bench().clock_stops(ROOT / "tests" / "cases" / "no_such_trace.csv")
