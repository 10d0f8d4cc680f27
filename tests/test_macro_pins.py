"""Logic ports against the analog macro's pins"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches" / "logic") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches" / "logic"))

import harness  # noqa: E402

SYNTH = ROOT / "blocks" / "synth.spice"

# register bus, reset and status go to the system side, not to the macro
SYSTEM_SIDE = {"rst_n", "bus_write", "bus_address", "bus_write_data", "bus_read_data", "locked", "cal_fail"}


def logic_ports(folder):
    """Name, direction and width of every port of synth_logic, from Yosys's elaboration."""
    sources = " ".join(str(path) for path in harness.RTL)
    netlist = folder / "synth_logic.json"
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources}; hierarchy -top synth_logic; "
                             f"write_json {netlist}"], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"yosys exited with {result.returncode}: {result.stderr[-2000:]}")
    ports = json.loads(netlist.read_text())["modules"]["synth_logic"]["ports"]
    if not ports:
        raise RuntimeError("yosys found no ports on synth_logic")
    return {name: (port["direction"], len(port["bits"])) for name, port in ports.items()}


def subckt(path, name):
    """Pins of a subcircuit and the lines of its body, with continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(heads) != 1:
        raise ValueError(f"{path.name} has {len(heads)} definitions of {name}")
    start = heads[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{path.name}: {name} has no .ends")
    pins = lines[start].split()[2:]
    body = [line.split() for line in lines[start + 1:ends[0]]]
    return pins, body


def pin_names(name, width):
    return [name] if width == 1 else [f"{name}{bit}" for bit in range(width)]


@pytest.fixture(scope="module")
def ports(tmp_path_factory):
    print("elaborating synth_logic in yosys for its port list")
    found = logic_ports(tmp_path_factory.mktemp("ports"))
    print(", ".join(f"{name} {direction} {width}" for name, (direction, width) in found.items()))
    return found


def test_every_system_side_port_is_a_logic_port(ports):
    assert SYSTEM_SIDE <= set(ports)


def test_every_analog_side_port_of_the_logic_is_a_pin_of_synth(ports):
    pins, body = subckt(SYNTH, "synth")
    print(f"synth pins: {' '.join(pins)}")
    missing, unused = [], []
    for name, (direction, width) in ports.items():
        if name in SYSTEM_SIDE:
            continue
        for pin in pin_names(name, width):
            if pin not in pins:
                missing.append(f"{pin} ({direction} of the logic)")
            elif not any(pin in nodes[1:] for nodes in body):
                unused.append(pin)
    print(f"missing: {missing or 'none'}, connected to nothing inside: {unused or 'none'}")
    assert not missing
    assert not unused


def test_a_pin_missing_from_synth_is_found(tmp_path):
    text = SYNTH.read_text().replace(" div_clk strobe ", " div_clk ", 1)
    assert text != SYNTH.read_text()
    path = tmp_path / "synth.spice"
    path.write_text(text)
    pins, _ = subckt(path, "synth")
    assert "strobe" not in pins and "div_clk" in pins


def test_a_pin_on_a_continuation_line_is_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\n+ c d ; comment\nr1 a c 1k\n.ends cell\n")
    pins, body = subckt(path, "cell")
    assert pins == ["a", "b", "c", "d"]
    assert body == [["r1", "a", "c", "1k"]]


def test_a_subckt_without_ends_or_defined_twice_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nr1 a b 1k\n")
    with pytest.raises(ValueError, match="no .ends"):
        subckt(path, "cell")
    path.write_text(".subckt cell a\n.ends\n.subckt cell a\n.ends\n")
    with pytest.raises(ValueError, match="2 definitions"):
        subckt(path, "cell")
    with pytest.raises(ValueError, match="0 definitions"):
        subckt(path, "other")


def test_bus_pins_are_numbered_from_zero():
    assert pin_names("band", 3) == ["band0", "band1", "band2"]
    assert pin_names("hold", 1) == ["hold"]
