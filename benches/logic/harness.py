"""Testbench functions for the synthesizer logic"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / name for name in
       ("mash11.sv", "word_crossing.sv", "lock_detector.sv", "trim_divider.sv",
        "registers.sv", "sequencer.sv", "synth_logic.sv")]
TOPLEVEL = "synth_logic"

REFERENCE_HZ = 312.5e6
REFERENCE_PS = 3200
STROBE_WIDTH_PS = 1000
FRAC_BITS = 24

CTRL, NINT, FRAC0, FRAC1, BAND, TRIM, STATUS = range(7)
ENABLE, STANDBY, FRAC_EN, DITHER_EN, OFFSET_EN, CAL_START, AUTO_RELOCK = (1 << bit for bit in range(7))
START_EDGE = 1 << 11
START_COUNT_SHIFT = 8
STATE_OFF, STATE_CALIBRATE, STATE_LOOP, STATE_STANDBY = range(4)
PRESET_OFF, PRESET_LO, PRESET_MID, PRESET_HI = range(4)

OUTPUTS = ["band", "code", "offset_en", "hold", "preset", "rf_en", "div_rst", "p",
           "locked", "cal_fail", "bus_read_data"]


@dataclass
class Controls:
    """The bench top's controls word, bit for bit."""

    band: int
    code: int
    offset_en: int
    hold: int
    preset: int
    rf_en: int
    div_rst: int
    p: int
    locked: int
    cal_fail: int
    cal_done: int
    lost: int
    state: int
    p_next: int

    @classmethod
    def decode(cls, word):
        return cls(word & 7, (word >> 3) & 63, (word >> 9) & 1, (word >> 10) & 1, (word >> 11) & 3,
                   (word >> 13) & 1, (word >> 14) & 1, (word >> 15) & 7, (word >> 18) & 1, (word >> 19) & 1,
                   (word >> 20) & 1, (word >> 21) & 1, (word >> 22) & 3, (word >> 24) & 7)

    @property
    def running(self):
        return bool(self.rf_en and not self.div_rst)


def drift_ppm(phase, period_s):
    """Frequency error in ppm from the drift of the mean phase error between the two halves of a window."""
    half = len(phase) // 2
    if half < 2:
        raise ValueError(f"{len(phase)} phase errors are too few for a drift")
    first = [value for value in phase[:half] if math.isfinite(value)]
    second = [value for value in phase[half:2 * half] if math.isfinite(value)]
    if len(first) < half // 2 or len(second) < half // 2:
        raise ValueError("too few paired edges for a drift")
    drift = sum(second) / len(second) - sum(first) / len(first)
    return drift / (half * period_s) * 1e6


def refreshes(rf_en):
    """Wakes in a standby and the longest run of cycles with rf_en low between two of them."""
    rises = [i for i in range(1, len(rf_en)) if rf_en[i] and not rf_en[i - 1]]
    falls = [i for i in range(1, len(rf_en)) if not rf_en[i] and rf_en[i - 1]]
    if not falls:
        raise ValueError("rf_en never fell")
    gaps = [next((rise for rise in rises if rise > fall), len(rf_en)) - fall for fall in falls]
    return len(rises), max(gaps)


def control(flags, start_count=4):
    """CTRL word with the start count in its field."""
    return flags | start_count << START_COUNT_SHIFT


def channel_word(hertz):
    """NINT and FRAC of the channel nearest to a frequency."""
    ratio = hertz / (2 * REFERENCE_HZ)
    nint = int(ratio)
    frac = round((ratio - nint) * (1 << FRAC_BITS))
    if frac == 1 << FRAC_BITS:
        nint, frac = nint + 1, 0
    return nint, frac


def channel_hz(nint, frac):
    return 2 * REFERENCE_HZ * (nint + frac / (1 << FRAC_BITS))


def trim_parameters(constant_hz_per_v):
    return {"TRIM_HZ_PER_V": f"{constant_hz_per_v:.6e}"}


def build(build_dir, parameters=None, toplevel=TOPLEVEL, extra=()):
    """Compile the RTL for cocotb in Icarus and return the runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [str(path) for path in RTL] + [str(path) for path in extra]
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=str(build_dir),
                 parameters=parameters or {}, timescale=("1ps", "1ps"), always=True,
                 log_file=str(Path(build_dir) / "build.log"))
    return runner


def run(runner, build_dir, module, testcase=None, environment=None, log_name="sim.log", toplevel=TOPLEVEL):
    """Run cocotb tests of a module and return the results file."""
    # The runner hands its own sys.path to the simulator's Python.
    for path in (str(ROOT / "benches" / "logic"), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return runner.test(test_module=module, hdl_toplevel=toplevel, testcase=testcase, build_dir=str(build_dir),
                       test_dir=str(build_dir), extra_env=dict(environment or {}), timescale=("1ps", "1ps"),
                       seed=1, log_file=str(Path(build_dir) / log_name))


def unknown_bits(value):
    """Number of bits of a cocotb value that are not 0 or 1."""
    return sum(1 for bit in str(value) if bit not in "01")


class Bus:
    """Register bus writes and reads, driven on the falling ref_clk edge."""

    def __init__(self, dut):
        self.dut = dut
        dut.bus_write.value = 0
        dut.bus_address.value = 0
        dut.bus_write_data.value = 0

    async def write(self, address, data):
        from cocotb.triggers import FallingEdge

        await FallingEdge(self.dut.ref_clk)
        self.dut.bus_address.value = address
        self.dut.bus_write_data.value = data
        self.dut.bus_write.value = 1
        await FallingEdge(self.dut.ref_clk)
        self.dut.bus_write.value = 0

    async def select(self, address):
        """Put an address on the bus and wait until its read data has settled."""
        from cocotb.triggers import FallingEdge, ReadOnly

        await FallingEdge(self.dut.ref_clk)
        self.dut.bus_address.value = address
        await ReadOnly()

    async def read(self, address):
        await self.select(address)
        return int(self.dut.bus_read_data.value)

    async def channel(self, nint, frac):
        await self.write(NINT, nint)
        await self.write(FRAC0, frac & 0xFFFF)
        await self.write(FRAC1, frac >> 16)

    async def status(self):
        word = await self.read(STATUS)
        return {
            "locked": word & 1, "lost": (word >> 1) & 1, "cal_done": (word >> 2) & 1,
            "cal_fail": (word >> 3) & 1, "refused": (word >> 4) & 1, "state": (word >> 5) & 3,
            "band": (word >> 7) & 7, "code": (word >> 10) & 63,
        }


async def reset(dut, cycles=4):
    """Hold rst_n low across a few reference edges, then release it."""
    from cocotb.triggers import FallingEdge

    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    dut.strobe.value = 0
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
