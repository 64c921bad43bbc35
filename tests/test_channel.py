import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import channel  # noqa: E402

FREQUENCIES = [0.2e9, 0.8e9, 1.6e9, 3.0e9]


@pytest.fixture(scope="module")
def section():
    return channel.fit()


def run_ac(section, tmp_path):
    """Victim through, FEXT from a1 and a2, NEXT from a1 and the clock line, 50 ohm ports."""
    deck = [".title interposer ladder between 50 ohm ports", channel.spice_text(section)]
    nodes = ["near_a1", "near_v", "near_a2", "near_clk", "far_a1", "far_v", "far_a2", "far_clk"]
    for case, drive in enumerate(["near_v", "near_a1", "near_a2", "near_clk"]):
        for node in nodes:
            if node == drive:
                deck.append(f"v{case}_{node} s{case}_{node} 0 dc 0 ac 1")
                deck.append(f"r{case}_{node} s{case}_{node} {node}{case} 50")
            else:
                deck.append(f"r{case}_{node} {node}{case} 0 50")
        deck.append(f"x{case} " + " ".join(f"{node}{case}" for node in nodes) + " interposer")
    probes = ["far_v0", "far_v1", "far_v2", "near_v1", "far_clk3"]
    deck += [".control", "set num_threads=1", "ac lin 4 0.2G 3G", "wrdata ac.txt " +
             " ".join(f"v({node})" for node in probes), ".endc", ".end"]
    # the sweep points are 0.2, 1.133, 2.067, 3 GHz, so 800 MHz is run on its own
    deck_text = "\n".join(deck) + "\n"
    (tmp_path / "ac.sp").write_text(deck_text)
    (tmp_path / "at.sp").write_text(deck_text.replace("ac lin 4 0.2G 3G", "ac lin 1 0.8G 0.8G")
                                    .replace("ac.txt", "at.txt"))
    results = {}
    for name in ("ac", "at"):
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
        raw = np.atleast_2d(np.loadtxt(tmp_path / f"{name}.txt"))
        frequency = raw[:, 0]
        values = {probe: 2 * (raw[:, 3 * k + 1] + 1j * raw[:, 3 * k + 2]) for k, probe in enumerate(probes)}
        results[name] = (frequency, values)
    return results


@pytest.fixture(scope="module")
def ladder(section, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not installed")
    return run_ac(section, tmp_path_factory.mktemp("ladder"))


def db(value):
    return 20 * np.log10(np.abs(value))


def test_victim_loss_at_800mhz(ladder):
    _, values = ladder["at"]
    assert db(values["far_v0"][0]) == pytest.approx(-2.5, abs=0.1)


def test_far_end_coupling_at_800mhz(ladder):
    _, values = ladder["at"]
    assert db(values["far_v1"][0]) == pytest.approx(-18.0, abs=0.5)
    assert db(values["far_v2"][0]) == pytest.approx(-18.0, abs=0.5)


def test_ladder_matches_distributed_line(section, ladder):
    frequency, values = ladder["ac"]
    for k, f in enumerate(frequency):
        through, fext, near = channel.s_parameters(section, f)
        assert db(values["far_v0"][k]) == pytest.approx(channel.decibel(through), abs=0.1)
        assert db(values["far_v1"][k]) == pytest.approx(channel.decibel(fext), abs=0.3)
        assert db(values["near_v1"][k]) == pytest.approx(channel.decibel(near), abs=0.3)


def test_clock_line_matches_scikit_rf(section, ladder):
    skrf = pytest.importorskip("skrf")
    frequency, values = ladder["ac"]
    ground, _ = section.capacitance()
    omega = 2 * np.pi * frequency
    z = np.array([section.series_impedance(f) for f in frequency]) + 1j * omega * section.clock_inductance()
    y = 1j * omega * ground + np.array([section.shunt_loss_admittance(f) for f in frequency])
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(frequency, unit="hz"), z0_port=50,
                                      z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    line = media.line(section.length, unit="m")
    assert np.allclose(db(values["far_clk3"]), db(line.s[:, 1, 0]), atol=0.1)


def test_crosstalk_at_real_terminations(section):
    result = channel.crosstalk_at_terminations(section)
    print("crosstalk at 800 MHz, 500 ohm driver, 100 ohm + 150 fF receiver: "
          f"{result['one_neighbour_mv']:.1f} mV pp from one neighbour, "
          f"{result['both_neighbours_mv']:.1f} mV pp from both, victim {result['victim_swing_mv']:.0f} mV pp")
    assert 250 < result["victim_swing_mv"] < 320
    assert 0 < result["both_neighbours_mv"] < 100
    assert result["both_neighbours_mv"] == pytest.approx(2 * result["one_neighbour_mv"], rel=0.05)


def test_known_lossless_line():
    section = channel.CrossSection(r_dc=1e-9, loss_tangent=0.0, ground_distance=50e-6)
    section.fit_branches()
    inductance = section.clock_inductance()
    ground, _ = section.capacitance()
    velocity = 1 / math.sqrt(inductance * ground)
    # a lossless line delays by length / velocity
    frequency = 1e9
    omega = 2 * math.pi * frequency
    z = np.array([[1j * omega * inductance]])
    y = np.array([[1j * omega * ground]])
    chain = channel.chain_matrix(z, y, section.length)
    assert chain[0, 0].real == pytest.approx(math.cos(omega * section.length / velocity), rel=1e-6)


def test_command_line_needs_an_output():
    with pytest.raises(SystemExit):
        channel.main([])


def test_clock_line_alone_matches_the_interposer():
    section = channel.fit()
    whole = channel.spice_text(section).splitlines()
    alone = channel.clock_line_text(section).splitlines()
    ladder = [line for line in whole if line.split() and "clk" in line.split()[0]]
    assert ladder and sorted(ladder) == sorted(line for line in alone if line.split() and "clk" in line.split()[0])
    assert ".subckt clock_line near_clk far_clk" in alone and ".subckt bump pad" in alone
    assert not any(line.split()[0].startswith(("ka", "kv", "cm")) for line in alone if line.split())
