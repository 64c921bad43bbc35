#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, nnls

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
RHO_CU = 1.72e-8

TARGET_FREQUENCY = 800e6
TARGET_LOSS_DB = -2.5
TARGET_FEXT_DB = -18.0
PORT_OHM = 50.0

BUMP_FF = 50.0  # micro-bump and its interposer landing pad, each end


# CROSS-SECTION
# Passive silicon interposer, one copper RDL layer.
#
# - Lines are w = 2 um wide and t = 1 um thick, at a pitch of w + s with s = 2 um, on
#   h = 3 um of oxide (er = 3.9) over the 10 ohm-cm silicon substrate.
# - Below about 10 GHz the substrate acts as the lower plate of every line's capacitance, but it is
#   too resistive to carry the return current. The return flows in 10 um wide ground lines that
#   bound the routing group at a distance d_g from the outer lines (slow-wave line). The clock line
#   has its own pair of ground lines at the same distance.
# - Capacitance per length (Sakurai and Tamaru, line over a plane between two neighbours):
#     C_ground = e (1.15 w/h + 2.80 (t/h)^0.222)
#     C_couple = e (0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34
#   The second neighbours are screened by the victim and get no direct capacitance.
# - Loop inductance from partial inductances (Grover) of 4 mm bars, every signal returning half
#   its current in each ground line:
#     Lp = (mu0 l / 2 pi) (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
#     M(d) = (mu0 l / 2 pi) (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)
#     L_ij = M_ij - (M_i,g1 + M_i,g2)/2 - (M_j,g1 + M_j,g2)/2 + (Lp_g + M_g1,g2)/2
# - Series loss is R_dc plus skin loss, R(f) = sqrt(R_dc^2 + (Rs(f) / (2 (w + t)))^2) with
#   Rs = sqrt(pi f mu0 rho), built from series R-L branches.
# - Shunt loss is the substrate seen through the oxide, as an effective loss tangent on C_ground,
#   built from shunt G-C (series R-C) branches.
# - Fitted: R_dc (the victim loses 2.5 dB at 800 MHz between 50 ohm ports) and d_g (each neighbour
#   couples -18 dB to the victim's far end at 800 MHz). The loss tangent is fixed at 0.02.
#   The fit lands at R_dc = 5.9 ohm/mm (1.46 um of copper rather than the drawn 1 um) and
#   d_g = 224 um, so the coupling is mostly inductive through the shared return.


@dataclass
class CrossSection:
    length: float = 4e-3
    width: float = 2e-6
    thickness: float = 1e-6
    spacing: float = 2e-6
    oxide: float = 3e-6
    permittivity: float = 3.9
    ground_width: float = 10e-6
    ground_distance: float = 150e-6  # fitted
    r_dc: float = 8.6e3  # ohm/m, fitted
    loss_tangent: float = 0.02
    sections: int = 20
    skin_corners: tuple = (0.3e9, 2e9, 12e9)
    dielectric_corners: tuple = (0.3e9, 3e9)
    skin_branches: list = field(default_factory=list)  # (R ohm/m, L H/m)
    dielectric_branches: list = field(default_factory=list)  # (G S/m, C F/m)

    def capacitance(self):
        eps = EPS0 * self.permittivity
        w, t, s = self.width / self.oxide, self.thickness / self.oxide, self.spacing / self.oxide
        ground = eps * (1.15 * w + 2.80 * t ** 0.222)
        couple = eps * (0.03 * w + 0.83 * t - 0.07 * t ** 0.222) * s ** -1.34
        return ground, couple

    def _partial_self(self, width):
        l, span = self.length, width + self.thickness
        return MU0 * l / (2 * math.pi) * (math.log(2 * l / span) + 0.5 + 0.2235 * span / l)

    def _partial_mutual(self, distance):
        l, d = self.length, distance
        return MU0 * l / (2 * math.pi) * (math.log(l / d + math.sqrt(1 + (l / d) ** 2))
                                          - math.sqrt(1 + (d / l) ** 2) + d / l)

    def _loop_inductance(self, signals):
        offset = self.ground_distance + (self.width + self.ground_width) / 2
        grounds = [signals[0] - offset, signals[-1] + offset]
        ground_self = self._partial_self(self.ground_width)
        shared = (ground_self + self._partial_mutual(grounds[1] - grounds[0])) / 2

        def mutual(a, b):
            return self._partial_self(self.width) if a == b else self._partial_mutual(abs(a - b))

        def to_ground(a):
            return sum(self._partial_mutual(abs(a - g)) for g in grounds) / 2

        matrix = np.array([[mutual(a, b) - to_ground(a) - to_ground(b) + shared for b in signals] for a in signals])
        return matrix / self.length

    def inductance(self):
        pitch = self.width + self.spacing
        return self._loop_inductance([0.0, pitch, 2 * pitch])

    def clock_inductance(self):
        return self._loop_inductance([0.0])[0, 0]

    def fit_branches(self):
        frequencies = np.logspace(math.log10(50e6), math.log10(20e9), 60)
        surface = np.sqrt(math.pi * frequencies * MU0 * RHO_CU) / (2 * (self.width + self.thickness))
        excess = np.sqrt(self.r_dc ** 2 + surface ** 2) - self.r_dc
        ratio = (frequencies[:, None] / np.array(self.skin_corners)[None, :]) ** 2
        resistances, _ = nnls(ratio / (1 + ratio), excess)
        self.skin_branches = [(r, r / (2 * math.pi * fc)) for r, fc in zip(resistances, self.skin_corners) if r > 0]

        ground, _ = self.capacitance()
        target = 2 * math.pi * frequencies * ground * self.loss_tangent
        ratio = (frequencies[:, None] / np.array(self.dielectric_corners)[None, :]) ** 2
        conductances, _ = nnls(ratio / (1 + ratio), target)
        self.dielectric_branches = [(g, g / (2 * math.pi * fc)) for g, fc in zip(conductances, self.dielectric_corners)
                                    if g > 0]

    def series_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        z = self.r_dc + 0j
        for r, l in self.skin_branches:
            z += r * 1j * omega * l / (r + 1j * omega * l)
        return z

    def shunt_loss_admittance(self, frequency):
        omega = 2 * math.pi * frequency
        return sum(1 / (1 / g + 1 / (1j * omega * c)) for g, c in self.dielectric_branches)


# ANALYTIC MULTICONDUCTOR LINE

def line_matrices(section, frequency):
    omega = 2 * math.pi * frequency
    ground, couple = section.capacitance()
    capacitance = np.array([[ground + couple, -couple, 0], [-couple, ground + 2 * couple, -couple],
                            [0, -couple, ground + couple]])
    z = section.series_impedance(frequency) * np.eye(3) + 1j * omega * section.inductance()
    y = 1j * omega * capacitance + section.shunt_loss_admittance(frequency) * np.eye(3)
    return z, y


def chain_matrix(z, y, length):
    size = z.shape[0]
    zero = np.zeros((size, size))
    return expm(np.block([[zero, -z], [-y, zero]]) * length)


def terminated_response(chain, drive, near_impedance, far_impedance, source=1.0):
    """Near and far voltages with a source behind near_impedance on line `drive`."""
    size = chain.shape[0] // 2
    near_z = np.diag(near_impedance).astype(complex)
    far_y = np.diag(1 / np.asarray(far_impedance, dtype=complex))
    system = np.zeros((2 * size, 2 * size), complex)
    rhs = np.zeros(2 * size, complex)
    system[:size, :size] = np.eye(size)
    system[:size, size:] = near_z
    rhs[drive] = source
    system[size:, :] = chain[size:, :] - far_y @ chain[:size, :]
    state = np.linalg.solve(system, rhs)
    return state[:size], chain[:size, :] @ state


def s_parameters(section, frequency):
    """Victim through, far-end and near-end coupling from neighbour a1, between 50 ohm ports."""
    z, y = line_matrices(section, frequency)
    chain = chain_matrix(z, y, section.length)
    ports = [PORT_OHM] * 3
    _, far = terminated_response(chain, 1, ports, ports)
    through = 2 * far[1]
    near, far = terminated_response(chain, 0, ports, ports)
    return through, 2 * far[1], 2 * near[1]


def clock_s21(section, frequency):
    omega = 2 * math.pi * frequency
    ground, _ = section.capacitance()
    z = np.array([[section.series_impedance(frequency) + 1j * omega * section.clock_inductance()]])
    y = np.array([[1j * omega * ground + section.shunt_loss_admittance(frequency)]])
    chain = chain_matrix(z, y, section.length)
    _, far = terminated_response(chain, 0, [PORT_OHM], [PORT_OHM])
    return 2 * far[0]


def decibel(value):
    return 20 * math.log10(abs(value))


def fit(section=None):
    section = section or CrossSection()

    def loss_error(r_dc):
        section.r_dc = r_dc
        section.fit_branches()
        return decibel(s_parameters(section, TARGET_FREQUENCY)[0]) - TARGET_LOSS_DB

    def fext_error(distance):
        section.ground_distance = distance
        brentq(loss_error, 1e2, 1e5, xtol=1e-3)
        return decibel(s_parameters(section, TARGET_FREQUENCY)[1]) - TARGET_FEXT_DB

    brentq(fext_error, 10e-6, 2e-3, xtol=1e-9)
    return section


# SPICE

def _line(prefix, near, far, section, inductance, ground, lines):
    dx = section.length / section.sections
    nodes = [near] + [f"{prefix}_{k}" for k in range(1, section.sections)] + [far]
    for k in range(section.sections):
        a, b = nodes[k], nodes[k + 1]
        chain = [a] + [f"{prefix}_{k}_s{j}" for j in range(len(section.skin_branches) + 1)]
        lines.append(f"r{prefix}_{k} {chain[0]} {chain[1]} {section.r_dc * dx:.6g}")
        for j, (r, l) in enumerate(section.skin_branches):
            lines.append(f"r{prefix}_{k}_{j} {chain[j + 1]} {chain[j + 2]} {r * dx:.6g}")
            lines.append(f"l{prefix}_{k}_{j} {chain[j + 1]} {chain[j + 2]} {l * dx:.6g}")
        lines.append(f"l{prefix}_{k} {chain[-1]} {b} {inductance * dx:.6g}")
        # shunt half-sections at both ends keep the ladder symmetric
        for node, share in ((a, 0.5), (b, 0.5)):
            tag = f"{k}_{'a' if node == a else 'b'}"
            lines.append(f"c{prefix}_{tag} {node} 0 {ground * dx * share:.6g}")
            for j, (g, c) in enumerate(section.dielectric_branches):
                lines.append(f"rg{prefix}_{tag}_{j} {node} {prefix}_{tag}_g{j} {1 / (g * dx * share):.6g}")
                lines.append(f"cg{prefix}_{tag}_{j} {prefix}_{tag}_g{j} 0 {c * dx * share:.6g}")
    return nodes


def spice_text(section=None):
    section = section or fit()
    if not section.skin_branches:
        section.fit_branches()
    inductance = section.inductance()
    ground, couple = section.capacitance()
    dx = section.length / section.sections
    through, fext, next_ = s_parameters(section, TARGET_FREQUENCY)

    lines = ["* generated by model/channel.py",
             f"* {section.length * 1e3:g} mm interposer lines, w {section.width * 1e6:g} um, "
             f"s {section.spacing * 1e6:g} um, t {section.thickness * 1e6:g} um, "
             f"oxide {section.oxide * 1e6:g} um, return lines {section.ground_distance * 1e6:.1f} um away",
             f"* R_dc {section.r_dc * 1e-3:.3f} ohm/mm, L {inductance[1, 1] * 1e6:.3f} nH/mm, "
             f"k12 {inductance[0, 1] / inductance[1, 1]:.3f}, k13 {inductance[0, 2] / inductance[1, 1]:.3f}, "
             f"C_ground {ground * 1e12:.1f} fF/mm, C_couple {couple * 1e12:.2f} fF/mm",
             f"* 800 MHz, 50 ohm ports: victim {decibel(through):.2f} dB, FEXT {decibel(fext):.2f} dB, "
             f"NEXT {decibel(next_):.2f} dB",
             "",
             ".subckt interposer near_a1 near_v near_a2 near_clk far_a1 far_v far_a2 far_clk"]
    names = ["a1", "v", "a2"]
    for index, name in enumerate(names):
        _line(name, f"near_{name}", f"far_{name}", section, inductance[index, index], ground, lines)
    _line("clk", "near_clk", "far_clk", section, section.clock_inductance(), ground, lines)

    # mutual terms, section by section
    for k in range(section.sections):
        for i, j in ((0, 1), (1, 2), (0, 2)):
            coefficient = inductance[i, j] / math.sqrt(inductance[i, i] * inductance[j, j])
            lines.append(f"k{names[i]}{names[j]}_{k} l{names[i]}_{k} l{names[j]}_{k} {coefficient:.6f}")
        for i, j in ((0, 1), (1, 2)):
            for tag, node_i, node_j in (("a", _node(names[i], k, section), _node(names[j], k, section)),
                                        ("b", _node(names[i], k + 1, section), _node(names[j], k + 1, section))):
                lines.append(f"cm{names[i]}{names[j]}_{k}{tag} {node_i} {node_j} {couple * dx / 2:.6g}")
    lines += [".ends interposer", "",
              f"* micro-bump and landing pad, {BUMP_FF:g} fF of the 150 fF at each end",
              ".subckt bump pad",
              f"cbump pad 0 {BUMP_FF:g}f",
              ".ends bump", ""]
    return "\n".join(lines)


def clock_line_text(section=None):
    """The forwarded-clock line alone, with the bump. It has no coupling to the data lines in the interposer."""
    section = section or fit()
    if not section.skin_branches:
        section.fit_branches()
    ground, _ = section.capacitance()
    lines = ["* generated by model/channel.py: the interposer's clock line", ".subckt clock_line near_clk far_clk"]
    _line("clk", "near_clk", "far_clk", section, section.clock_inductance(), ground, lines)
    lines += [".ends clock_line", "", ".subckt bump pad", f"cbump pad 0 {BUMP_FF:g}f", ".ends bump", ""]
    return "\n".join(lines)


def _node(name, index, section):
    if index == 0:
        return f"near_{name}"
    if index == section.sections:
        return f"far_{name}"
    return f"{name}_{index}"


# REAL TERMINATIONS

def crosstalk_at_terminations(section, frequency=TARGET_FREQUENCY, driver_ohm=500.0, load_ohm=100.0,
                              end_capacitance=150e-15, swing=0.3):
    """Victim far-end amplitude (mV peak-to-peak) from one neighbour and from both in phase.

    The driver source amplitude is scaled so that a slow pattern swings `swing` at the far end.
    """
    omega = 2 * math.pi * frequency
    z, y = line_matrices(section, frequency)
    end = 1 / (1j * omega * end_capacitance)
    near = [1 / (1 / driver_ohm + 1 / end)] * 3
    far = [1 / (1 / load_ohm + 1 / end)] * 3
    # a Thevenin driver behind its pad capacitance: convert to the equivalent source
    source = swing * (driver_ohm + load_ohm + section.r_dc * section.length) / load_ohm
    thevenin = source * near[0] / driver_ohm
    chain = chain_matrix(z, y, section.length)
    _, far_one = terminated_response(chain, 0, near, far, thevenin)
    _, far_both = terminated_response(chain, 2, near, far, thevenin)
    _, far_victim = terminated_response(chain, 1, near, far, thevenin)
    return {"one_neighbour_mv": abs(far_one[1]) * 1e3,
            "both_neighbours_mv": abs(far_one[1] + far_both[1]) * 1e3,
            "victim_swing_mv": abs(far_victim[1]) * 1e3}


# PLOT

def plot(path, section=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    section = section or fit()
    frequencies = np.linspace(20e6, 3e9, 150)
    curves = np.array([[decibel(v) for v in s_parameters(section, f)] for f in frequencies])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for column, label in enumerate(("victim loss", "FEXT (one neighbour)", "NEXT (one neighbour)")):
        axis.plot(frequencies / 1e9, curves[:, column], label=label)
    axis.axvline(TARGET_FREQUENCY / 1e9, color="grey", lw=0.6, ls=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S| (dB), 50 ohm ports")
    axis.set_title("4 mm interposer channel (generated by model/channel.py)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the interposer channel netlist")
    parser.add_argument("--spice", help="output netlist")
    parser.add_argument("--plot", help="output loss and coupling plot (png)")
    args = parser.parse_args(argv)
    if not args.spice and not args.plot:
        parser.error("give --spice or --plot")
    section = fit()
    if args.spice:
        with open(args.spice, "w") as handle:
            handle.write(spice_text(section))
    if args.plot:
        plot(args.plot, section)
    through, fext, next_ = s_parameters(section, TARGET_FREQUENCY)
    terminated = crosstalk_at_terminations(section)
    print(f"ground_distance_um = {section.ground_distance * 1e6:.2f}", file=sys.stderr)
    print(f"r_dc_ohm_per_mm = {section.r_dc * 1e-3:.3f}", file=sys.stderr)
    print(f"victim_db = {decibel(through):.3f}", file=sys.stderr)
    print(f"fext_db = {decibel(fext):.3f}", file=sys.stderr)
    print(f"next_db = {decibel(next_):.3f}", file=sys.stderr)
    for key, value in terminated.items():
        print(f"{key} = {value:.2f}", file=sys.stderr)


if __name__ == "__main__":
    main()
