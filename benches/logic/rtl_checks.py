"""RTL unit tests against an open-loop divider"""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
from harness import (AUTO_RELOCK, CTRL, ENABLE, FRAC_EN, OFFSET_EN, PRESET_HI, PRESET_LO, PRESET_MID,
                     PRESET_OFF, STANDBY, START_EDGE, STATE_CALIBRATE, STATE_LOOP, Bus)

TAP_V = {PRESET_LO: -0.3, PRESET_MID: 0.0, PRESET_HI: 0.3}
BAND_STEP_HZ = 136e6
BAND3_MID_HZ = 8.06e9


class OpenDivider:
    """Divider edges from an oscillator with straight tuning lines, no loop."""

    def __init__(self, dut, gain_hz_per_v=225e6, mid_hz=None, loop_hz=None, gain_above_hz_per_v=None):
        self.dut = dut
        self.gain = gain_hz_per_v
        self.gain_above = gain_hz_per_v if gain_above_hz_per_v is None else gain_above_hz_per_v
        self.mid = mid_hz or (lambda band: BAND3_MID_HZ + (band - 3) * BAND_STEP_HZ)
        self.loop_hz = loop_hz
        self.edges = 0
        self.moduli = []

    def frequency(self):
        preset = int(self.dut.preset.value)
        band = int(self.dut.band.value)
        if preset == PRESET_OFF and self.loop_hz is not None:
            return self.loop_hz
        volts = TAP_V.get(preset, 0.0)
        return self.mid(band) + (self.gain_above if volts > 0 else self.gain) * volts

    async def run(self):
        dut = self.dut
        time_ps = None
        modulus = 8 + int(dut.p.value)
        while True:
            if not (int(dut.rf_en.value) and not int(dut.div_rst.value)):
                time_ps = None
                await RisingEdge(dut.ref_clk)
                modulus = 8 + int(dut.p.value)
                continue
            now = get_sim_time("ps")
            if time_ps is None:
                time_ps = now + 700.0
            time_ps += 2 * modulus / self.frequency() * 1e12
            await Timer(max(1, round(time_ps) - now), "ps")

            # the next period runs on the word the modulator gave before this edge
            modulus = 8 + int(dut.p.value)
            self.moduli.append(modulus)
            dut.strobe.value = 1
            await Timer(harness.STROBE_WIDTH_PS, "ps")
            dut.strobe.value = 0
            self.edges += 1


class Bench:
    """Reference clock, reset and one open-loop divider at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.task = None
        cocotb.start_soon(Clock(dut.ref_clk, harness.REFERENCE_PS, "ps", impl="gpi").start())

    async def start(self, divider=None):
        if self.task is not None:
            self.task.cancel()
            self.task = None
        await harness.reset(self.dut)
        bus = Bus(self.dut)
        if divider is not None:
            self.task = cocotb.start_soon(divider.run())
        return bus


async def start(dut, divider=None):
    bench = Bench(dut)
    return await bench.start(divider)


async def wait_for(dut, condition, cycles):
    for cycle in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if condition():
            return cycle
    return None


async def calibrate(dut, bus, nint, frac, flags=ENABLE | FRAC_EN | OFFSET_EN):
    await bus.channel(nint, frac)
    await bus.write(CTRL, harness.control(flags))
    cycles = await wait_for(dut, lambda: int(dut.hold.value) == 0 or int(dut.cal_fail.value) == 1, 60000)
    assert cycles is not None, "calibration did not finish in 60000 cycles"
    return await bus.status()


@cocotb.test()
async def reset_outputs_known(dut):
    await start(dut)
    await ReadOnly()
    unknown = {name: harness.unknown_bits(getattr(dut, name).value) for name in harness.OUTPUTS}
    assert sum(unknown.values()) == 0, unknown
    assert int(dut.hold.value) == 1 and int(dut.preset.value) == PRESET_MID
    assert int(dut.band.value) == 3 and int(dut.rf_en.value) == 0 and int(dut.div_rst.value) == 1


@cocotb.test()
async def band_search_keeps_nearer_side(dut):
    bench = Bench(dut)
    # channel 10 MHz above band 4 at vmid, then 10 MHz below band 5
    for offset, expected in ((10e6, 4), (BAND_STEP_HZ - 10e6, 5)):
        divider = OpenDivider(dut)
        bus = await bench.start(divider)
        target = divider.mid(4) + offset
        status = await calibrate(dut, bus, *harness.channel_word(target))
        dut._log.info(f"channel {target / 1e9:.4f} GHz: band {status['band']}")
        assert status["band"] == expected, status
        assert status["cal_done"] == 1 and status["cal_fail"] == 0


@cocotb.test()
async def band_search_compares_the_facing_taps(dut):
    bench = Bench(dut)
    constant = float(os.environ["TRIM_HZ_PER_V"])

    # 260 MHz/V below vmid and 140 MHz/V above: 62 MHz above band 4 is nearer band 4 at vmid, but band 5
    # reaches it 0.285 V below vmid against 0.443 V above for band 4; 40 MHz above band 4 keeps band 4
    for offset, expected, gain in ((62e6, 5, 260e6), (40e6, 4, 140e6)):
        divider = OpenDivider(dut, gain_hz_per_v=260e6, gain_above_hz_per_v=140e6)
        bus = await bench.start(divider)
        target = divider.mid(4) + offset
        nint, frac = harness.channel_word(target)
        status = await calibrate(dut, bus, nint, frac)
        code = constant * 2 * (nint + frac / 2 ** 24) / gain
        dut._log.info(f"channel {target / 1e9:.4f} GHz: band {status['band']}, code {status['code']}, "
                      f"{code:.2f} from the {gain / 1e6:.0f} MHz/V side")
        assert status["band"] == expected, status
        assert abs(status["code"] - code) <= 0.75, (status, code)


@cocotb.test()
async def band_search_first_edges_of_range(dut):
    bench = Bench(dut)
    # below every band and above every band
    for target, expected in ((7.5e9, 0), (8.75e9, 7)):
        divider = OpenDivider(dut)
        bus = await bench.start(divider)
        status = await calibrate(dut, bus, *harness.channel_word(target))
        assert status["band"] == expected, (target, status)


@cocotb.test()
async def trim_code_follows_gain(dut):
    bench = Bench(dut)
    constant = float(os.environ["TRIM_HZ_PER_V"])
    for gain in (150e6, 300e6):
        divider = OpenDivider(dut, gain_hz_per_v=gain)
        bus = await bench.start(divider)
        nint, frac = harness.channel_word(8.2e9)
        status = await calibrate(dut, bus, nint, frac)
        ratio = 2 * (nint + frac / 2 ** 24)
        expected = constant * ratio / gain
        dut._log.info(f"gain {gain / 1e6:.0f} MHz/V: code {status['code']}, exact {expected:.2f}")
        assert abs(status["code"] - expected) <= 0.75, (status, expected)


@cocotb.test()
async def trim_out_of_range_fails(dut):
    bench = Bench(dut)
    for gain in (30e6, -200e6):
        divider = OpenDivider(dut, gain_hz_per_v=gain)
        bus = await bench.start(divider)
        status = await calibrate(dut, bus, *harness.channel_word(8.2e9))
        assert status["cal_fail"] == 1 and status["cal_done"] == 0, (gain, status)
        assert int(dut.hold.value) == 1 and int(dut.preset.value) == PRESET_MID


@cocotb.test()
async def lock_on_exact_channel(dut):
    target = 8.2e9
    divider = OpenDivider(dut, loop_hz=target)
    bus = await start(dut, divider)
    await calibrate(dut, bus, *harness.channel_word(target))
    cycles = await wait_for(dut, lambda: int(dut.locked.value) == 1, 6000)
    dut._log.info(f"locked {cycles} cycles after release")
    assert cycles is not None and 4096 <= cycles <= 4200, cycles


@cocotb.test()
async def no_lock_twenty_megahertz_short(dut):
    target = 8.2e9
    divider = OpenDivider(dut, loop_hz=target - 20e6)
    bus = await start(dut, divider)
    await calibrate(dut, bus, *harness.channel_word(target))
    cycles = await wait_for(dut, lambda: int(dut.locked.value) == 1, 12000)
    assert cycles is None, cycles


@cocotb.test()
async def lost_when_pinned_short(dut):
    target = 8.2e9
    divider = OpenDivider(dut, loop_hz=target)
    bus = await start(dut, divider)
    await calibrate(dut, bus, *harness.channel_word(target), flags=ENABLE | FRAC_EN | OFFSET_EN | AUTO_RELOCK)
    assert await wait_for(dut, lambda: int(dut.locked.value) == 1, 6000) is not None
    divider.loop_hz = target - 20e6

    # 0.24 % short drifts two reference cycles in about 820 cycles, and the
    # count quantisation makes that 1 to 3 cycles of drift
    cycles = await wait_for(dut, lambda: int(dut.locked.value) == 0, 3000)
    dut._log.info(f"lost {cycles} cycles after the pin")
    assert cycles is not None and 400 <= cycles <= 1300, cycles
    await ClockCycles(dut.ref_clk, 2)
    status = await bus.status()
    assert status["lost"] == 1 and status["state"] == STATE_CALIBRATE, status


@cocotb.test()
async def channel_commits_on_last_word(dut):
    divider = OpenDivider(dut, loop_hz=8.2e9)
    bus = await start(dut, divider)
    await calibrate(dut, bus, *harness.channel_word(8.2e9))
    nint, frac = harness.channel_word(8.4e9)
    await bus.write(harness.NINT, nint)
    await bus.write(harness.FRAC0, frac & 0xFFFF)
    await ClockCycles(dut.ref_clk, 20)
    assert (await bus.status())["state"] == STATE_LOOP
    await bus.write(harness.FRAC1, frac >> 16)
    await ClockCycles(dut.ref_clk, 4)
    assert (await bus.status())["state"] == STATE_CALIBRATE


@cocotb.test()
async def refused_words(dut):
    divider = OpenDivider(dut, loop_hz=8.2e9)
    bus = await start(dut, divider)
    await calibrate(dut, bus, *harness.channel_word(8.2e9))
    cases = [
        ("NINT 16", [(harness.NINT, 16), (harness.FRAC0, 0), (harness.FRAC1, 0)]),
        ("NINT 7", [(harness.NINT, 7), (harness.FRAC0, 0), (harness.FRAC1, 0)]),
        ("NINT 14 with a fraction", [(harness.NINT, 14), (harness.FRAC0, 1), (harness.FRAC1, 0)]),
        ("NINT 8 with a fraction", [(harness.NINT, 8), (harness.FRAC0, 0), (harness.FRAC1, 0x80)]),
        ("trim 0", [(harness.TRIM, 0x100)]),
        ("trim 64", [(harness.TRIM, 0x140)]),
        ("band 8", [(harness.BAND, 0x108)]),
    ]
    for name, writes in cases:
        for address, data in writes:
            await bus.write(address, data)
        await ClockCycles(dut.ref_clk, 4)
        status = await bus.status()
        dut._log.info(f"{name}: {status}")
        assert status["refused"] == 1 and status["state"] == STATE_LOOP, (name, status)
        await bus.write(harness.STATUS, 1 << 4)
        assert (await bus.status())["refused"] == 0

    # a good NINT clears the refusal and commits
    await bus.channel(13, 1 << 20)
    await ClockCycles(dut.ref_clk, 4)
    status = await bus.status()
    assert status["refused"] == 0 and status["state"] == STATE_CALIBRATE, status


async def standby_and_wake(dut, flags=0, count=4):
    """Each control change through a standby and wake, with its time and ref_clk level, and p in standby."""
    divider = OpenDivider(dut, loop_hz=8.2e9)
    bus = await start(dut, divider)
    await calibrate(dut, bus, *harness.channel_word(8.2e9))
    await ClockCycles(dut.ref_clk, 100)

    # record each control change with its time and ref_clk level
    changes = []

    async def watch(name):
        signal = getattr(dut, name)
        last = int(signal.value)
        while True:
            await signal.value_change
            await ReadOnly()
            value = int(signal.value)
            if value != last:
                changes.append((get_sim_time("ps"), name, value, int(dut.ref_clk.value)))
                last = value

    for name in ("hold", "offset_en", "div_rst", "rf_en"):
        cocotb.start_soon(watch(name))
    await bus.write(CTRL, harness.control(ENABLE | FRAC_EN | OFFSET_EN | STANDBY | flags, count))
    await ClockCycles(dut.ref_clk, 200)
    p_standby = int(dut.p.value)
    await bus.write(CTRL, harness.control(ENABLE | FRAC_EN | OFFSET_EN | flags, count))
    await ClockCycles(dut.ref_clk, 40)
    for change in changes:
        dut._log.info(f"{change}")

    order = [(name, value) for _, name, value, _ in changes]
    assert order[:4] in ([("hold", 1), ("offset_en", 0), ("div_rst", 1), ("rf_en", 0)],
                         [("offset_en", 0), ("hold", 1), ("div_rst", 1), ("rf_en", 0)]), order
    assert order[4:] in ([("rf_en", 1), ("div_rst", 0), ("hold", 0), ("offset_en", 1)],
                         [("rf_en", 1), ("div_rst", 0), ("offset_en", 1), ("hold", 0)]), order
    times = {(name, value): (time, level) for time, name, value, level in changes}
    return times, p_standby, bus


@cocotb.test()
async def standby_order_and_wake(dut):
    times, p_standby, bus = await standby_and_wake(dut)
    wake, release, armed = times[("rf_en", 1)], times[("div_rst", 0)], times[("hold", 0)]
    assert release[0] - wake[0] == 8 * harness.REFERENCE_PS, (wake, release)
    assert release[1] == 1 and armed[1] == 0, (release, armed)
    assert armed[0] - release[0] == harness.REFERENCE_PS // 2, (release, armed)
    assert p_standby == 4
    assert (await bus.status())["state"] == STATE_LOOP


@cocotb.test()
async def wake_on_the_falling_edge(dut):
    times, p_standby, bus = await standby_and_wake(dut, START_EDGE, 6)
    wake, release, armed = times[("rf_en", 1)], times[("div_rst", 0)], times[("hold", 0)]
    dut._log.info(f"rf_en {wake}, div_rst released {release}, hold released {armed}")
    assert release[0] - wake[0] == 8 * harness.REFERENCE_PS + harness.REFERENCE_PS // 2, (wake, release)
    assert release[1] == 0 and armed[1] == 0, (release, armed)
    assert armed[0] - release[0] == harness.REFERENCE_PS, (release, armed)
    assert times[("offset_en", 1)][0] == armed[0], times
    assert p_standby == 6
    control = await bus.read(CTRL)
    assert control >> 11 & 1 and control >> 8 & 7 == 6, hex(control)
    assert (await bus.status())["state"] == STATE_LOOP


@cocotb.test()
async def overrides_skip_search_and_trim(dut):
    divider = OpenDivider(dut)
    bus = await start(dut, divider)
    await bus.write(harness.BAND, 0x100 | 5)
    await bus.write(harness.TRIM, 0x100 | 40)
    start_ps = get_sim_time("ps")
    status = await calibrate(dut, bus, *harness.channel_word(8.2e9))
    cycles = (get_sim_time("ps") - start_ps) / harness.REFERENCE_PS
    dut._log.info(f"overridden calibration: {status} in {cycles:.0f} cycles")
    assert status["band"] == 5 and status["code"] == 40 and status["cal_done"] == 1, status
    assert cycles < 2000, cycles
