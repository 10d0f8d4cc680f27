"""Logic ports against the analog macro's pins"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches" / "logic"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import harness  # noqa: E402
from tools import standby  # noqa: E402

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


def pin_names(name, width):
    return [name] if width == 1 else [f"{name}{bit}" for bit in range(width)]


def missing_pins(ports, text):
    """Analog-side logic pins that synth lacks, and those it has but connects to no block inside.

    A pin that meets only a wire load counts as connected to no block.
    """
    pins, body = standby.read_subcircuits(text, "synth.spice")["synth"]
    missing, unused = [], []
    for name, (direction, width) in ports.items():
        if name in SYSTEM_SIDE:
            continue
        for pin in pin_names(name, width):
            if pin not in pins:
                missing.append(f"{pin} ({direction} of the logic)")
            elif not any(line.startswith("x") and pin in line.split()[1:] for _, line in body):
                unused.append(pin)
    return missing, unused


@pytest.fixture(scope="module")
def ports(tmp_path_factory):
    print("elaborating synth_logic in yosys for its port list")
    found = logic_ports(tmp_path_factory.mktemp("ports"))
    print(", ".join(f"{name} {direction} {width}" for name, (direction, width) in found.items()))
    return found


def test_every_system_side_port_is_a_logic_port(ports):
    assert SYSTEM_SIDE <= set(ports)


def test_every_analog_side_port_of_the_logic_is_a_pin_of_synth(ports):
    missing, unused = missing_pins(ports, SYNTH.read_text())
    print(f"missing: {missing or 'none'}, connected to no block: {unused or 'none'}")
    assert not missing
    assert not unused


def test_a_pin_missing_from_synth_or_left_unconnected_is_found(ports):
    text = SYNTH.read_text()
    dropped = text.replace(" div_clk strobe ref_clk ", " div_clk ref_clk ", 1)
    assert dropped != text
    assert missing_pins(ports, dropped) == (["strobe (input of the logic)"], [])
    floating = text.replace("vbn ref_pfd ref_clk vcc", "vbn ref_pfd clock_nc vcc", 1)
    assert floating != text
    assert missing_pins(ports, floating) == ([], ["ref_clk"])
    print("a dropped strobe pin and a ref_clk pin left unconnected are both found")


def test_bus_pins_are_numbered_from_zero():
    assert pin_names("band", 3) == ["band0", "band1", "band2"]
    assert pin_names("hold", 1) == ["hold"]
