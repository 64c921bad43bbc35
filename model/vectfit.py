import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

PORTS = ("near_a1", "near_v", "near_a2", "far_a1", "far_v", "far_a2")
FAR = np.array([0, 0, 0, 1, 1, 1])
PORT_OHM = channel.PORT_OHM


class FitError(Exception):
    pass


def _ngspice(directory, name, text):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=directory, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise FitError(f"ngspice failed on {directory / name}: {(result.stdout + result.stderr)[-400:]}")


def _load_ac(path, count):
    raw = np.atleast_2d(np.loadtxt(path))
    if raw.shape[1] != 3 * count:
        raise FitError(f"{path} holds {raw.shape[1]} columns, {3 * count} expected")
    return raw[:, 0], np.stack([raw[:, 3 * k + 1] + 1j * raw[:, 3 * k + 2] for k in range(count)], axis=1)


def ac_sweep(start, stop, points):
    return f"ac lin {points} {start:.6g} {stop:.6g}"


# S-PARAMETERS OF A SIX-PORT NETLIST

def measure_s(subckt_text, instance, directory, sweep, name="ladder"):
    """S-matrix between 50 ohm ports; `instance` formats a subcircuit call from eight node names."""
    deck = [f".title six-port S-parameters of the {name}", subckt_text]
    probes = []
    for case, drive in enumerate(PORTS):
        for port in PORTS + ("near_clk", "far_clk"):
            if port == drive:
                deck += [f"v{case}_{port} s{case}_{port} 0 dc 0 ac 1", f"r{case}_{port} s{case}_{port} {port}{case} {PORT_OHM}"]
            else:
                deck.append(f"r{case}_{port} {port}{case} 0 {PORT_OHM}")
        deck.append(instance([f"{port}{case}" for port in PORTS + ("near_clk", "far_clk")], case))
        probes += [f"v({port}{case})" for port in PORTS]
    deck += [".control", "set num_threads=1", sweep, f"wrdata {name}_ac.txt " + " ".join(probes), ".endc", ".end"]
    _ngspice(directory, f"{name}_ac.sp", "\n".join(deck) + "\n")
    frequency, volts = _load_ac(Path(directory) / f"{name}_ac.txt", len(probes))
    size = len(PORTS)
    # column case * 6 + i holds port i while port `case` is driven
    s = 2 * volts.reshape(-1, size, size).transpose(0, 2, 1) - np.eye(size)[None, :, :]
    return frequency, s


def ladder_s(section, directory, sweep):
    text = channel.spice_text(section)
    return measure_s(text, lambda nodes, case: f"xline{case} {nodes[0]} {nodes[1]} {nodes[2]} {nodes[6]} "
                     f"{nodes[3]} {nodes[4]} {nodes[5]} {nodes[7]} interposer", directory, sweep)


# DELAY

def fastest_delay(section):
    """Delay of the fastest mode of the three lines, so that what is left after removing it stays causal."""
    ground, couple = section.capacitance()
    capacitance = np.array([[ground + couple, -couple, 0], [-couple, ground + 2 * couple, -couple],
                            [0, -couple, ground + couple]])
    speeds = np.linalg.eigvals(section.inductance() @ capacitance).real
    return section.length * float(np.sqrt(speeds.min()))


def with_delay(frequency, s, delay):
    """Puts a matched 50 ohm line of `delay` behind each far port (a negative delay takes it out)."""
    turns = np.exp(-2j * np.pi * frequency[:, None, None] * delay * (FAR[None, :, None] + FAR[None, None, :]))
    return s * turns


# FIT

def vector_fit(frequency, s, delay, *, real_poles=2, complex_poles=8):
    import skrf
    from skrf.vectorFitting import VectorFitting

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=with_delay(frequency, s, -delay),
                           z0=PORT_OHM)
    fit = VectorFitting(network)
    fit.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles)
    return fit


def fitted_s(fit, frequency, delay):
    size = len(PORTS)
    s = np.zeros((len(frequency), size, size), complex)
    for i in range(size):
        for j in range(size):
            s[:, i, j] = fit.get_model_response(i, j, frequency)
    return with_delay(frequency, s, delay)


def spice_equivalent(fit, delay, directory, name="fitted"):
    """The fitted six-port with an ideal lossless line behind each far port, as a subcircuit."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    core = directory / f"{name}_core.spice"
    fit.write_spice_subcircuit_s(str(core), fitted_model_name=f"{name}_core")
    lines = [core.read_text(), f".subckt {name} " + " ".join(PORTS),
             f"xcore near_a1 near_v near_a2 inner_a1 inner_v inner_a2 {name}_core"]
    # rel=10 keeps the line's breakpoints from stalling the transient
    for line in ("a1", "v", "a2"):
        lines.append(f"t_{line} inner_{line} 0 far_{line} 0 z0={PORT_OHM} td={delay:.6e} rel=10")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def fitted_network_s(fit, delay, directory, sweep):
    text = spice_equivalent(fit, delay, directory)
    return measure_s(text, lambda nodes, case: f"xfit{case} " + " ".join(nodes[:6]) + " fitted", directory, sweep,
                     name="fitted")
