"""circuits/ holds kit devices, project subcircuits and estimated wire loads only."""
import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
KIT_DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet|res|cap|diode)\w*$", re.I)
MOS = re.compile(r"sky130_fd_pr__[np]fet\w*$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def elements(path):
    """Yield (subcircuit, element line) for every element of a file."""
    inside = None
    for line in logical_lines(path.read_text()):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = line.split()[1]
        elif word == ".ends":
            inside = None
        elif word.startswith("."):
            yield inside, line
        else:
            yield inside, line


def defined_subcircuits():
    names = set()
    for path in CIRCUITS.glob("*.spice"):
        names |= {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
    return names


def problems(path, known):
    found = []
    for inside, line in elements(path):
        word = line.split()[0]
        lower = word.lower()
        if lower.startswith("."):
            if lower not in (".param",):
                found.append(f"{word}: only subcircuits and parameters belong here")
            continue
        if inside is None:
            found.append(f"{word}: element outside a subcircuit")
        if lower[0] == "x":
            tokens = [t for t in line.split()[1:] if "=" not in t]
            master = tokens[-1] if tokens else ""
            if not (KIT_DEVICE.match(master) or master.lower() in known):
                found.append(f"{word}: {master} is neither a kit device nor a project cell")
            if MOS.match(master):
                given = {t.split("=")[0].lower() for t in line.split() if "=" in t}
                if missing := [p for p in JUNCTION if p not in given]:
                    found.append(f"{word}: MOS without {' '.join(missing)}")
        elif lower[0] == "c":
            if not lower.startswith("cwire"):
                found.append(f"{word}: a plain capacitor must be an estimated wire load named cwire_*")
        else:
            found.append(f"{word}: element kind '{lower[0]}' is not a kit device")
    return found


def test_every_circuit_file_holds_kit_devices_only():
    files = sorted(CIRCUITS.glob("*.spice"))
    assert files, "circuits/ has no SPICE files"
    known = defined_subcircuits()
    report = {path.name: problems(path, known) for path in files}
    assert not any(report.values()), report


@pytest.mark.parametrize("text, expected", [
    (".subckt a y vdd vss\nb1 y 0 v=1\n.ends\n", "element kind 'b'"),
    (".subckt a y vdd vss\nc1 y 0 1f\n.ends\n", "estimated wire load"),
    (".subckt a y vdd vss\nx1 y y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "MOS without ad as pd ps"),
    (".subckt a y vdd vss\nx1 y vdd ideal_switch\n.ends\n", "neither a kit device"),
    (".subckt a y vdd vss\na1 [y] [vdd] gate\n.ends\n", "element kind 'a'"),
])
def test_the_check_refuses_non_kit_elements(tmp_path, text, expected):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    assert any(expected in problem for problem in problems(path, set()))


def test_the_check_accepts_a_kit_inverter_with_wire_load(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(
        ".subckt inv a y vdd vss\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29\n"
        "+ pd=2.58 ps=2.58\n"
        "cwire_y y vss 1f\n"
        ".ends\n")
    assert problems(path, set()) == []


# Parents are included by the decks, every other file is a leaf cell that sign-off must simulate.
PARENTS = {"sublane", "receiver"}


def test_every_leaf_cell_is_listed_for_signoff():
    import tomllib
    config = tomllib.loads((CIRCUITS.parent / "signoff" / "hebtime_rx.toml").read_text())
    leaves = {path.stem for path in CIRCUITS.glob("*.spice")} - PARENTS
    assert "reference_divider" in leaves
    lists = {"library": config["library"]["cells"]}
    lists |= {bench["name"]: bench["cell"] for bench in config["bench"] if bench["name"] in ("lane", "model")}
    assert set(lists) == {"library", "lane", "model"}
    for name, cells in lists.items():
        assert leaves <= set(cells), f"{name} lacks {sorted(leaves - set(cells))}"
