"""Logic bench cases around the loop model"""

import dataclasses
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Edge, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
from harness import (AUTO_RELOCK, CAL_START, CTRL, ENABLE, FRAC0, FRAC1, FRAC_EN, NINT, OFFSET_EN, PRESET_MID,
                     PRESET_OFF, STANDBY, START_EDGE, STATE_CALIBRATE, STATE_LOOP, Bus, Controls)
from model import bandsearch, trim
from model.plant import Plant, PlantError
from model.timeloop import Loop, LoopError
from tools import standby

CASES = harness.ROOT / "tests" / "cases"
PERIOD_S = 1 / harness.REFERENCE_HZ
PERIOD_PS = harness.REFERENCE_PS
CHANNELS = 4
CALIBRATION_LIMIT = 60000
LOCK_LIMIT = 12000
LOCK_WINDOW = 4096
LOST_LIMIT = 1300
LOCK_PPM = 1.0
LOCK_PHASE_S = 0.15e-9
REFRESH_PERIOD = 31250
REFRESH_CYCLES = 1024
STARTUP = 8
# first divider edge 1.114 ns after R1 with count 8 released on R0, the standby bench's figure at slow
LATE_FIRST_EDGE = {"first_edge_s": 1.114e-9, "start_count": 8}


@dataclass
class Waiter:
    condition: object
    limit: int
    event: Event = field(default_factory=Event)
    cycles: int | None = None
    start: int = 0


class UnknownControl(RuntimeError):
    pass


class PlantDriver:
    """The model's loop stepped once a reference cycle, its divider edges fired as strobe pulses."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.loop = None
        self.cycle = 0
        self.channel = 0
        self.kicks = [0] * CHANNELS
        self.delays = [getattr(dut, f"delay_{channel}") for channel in range(CHANNELS)]
        self.kick_handles = [getattr(dut, f"kick_{channel}") for channel in range(CHANNELS)]
        self.start_count = None
        self.origin_ps = None
        self.reset_ps = None
        self.released_ps = None
        self.controls = None
        self.waiters = []
        self.errors = []
        self.words = []
        self.phase = []
        self.vtune = []
        self.frequency = []

    # per-cycle record
    def record(self, word, phase, vtune, frequency):
        self.words.append(word)
        self.phase.append(phase)
        self.vtune.append(vtune)
        self.frequency.append(frequency)

    def fire(self, edges, now_ps):
        for edge in edges:
            delay = max(0, int(round(edge * 1e12)) - now_ps)
            channel = self.channel
            self.channel = (channel + 1) % CHANNELS
            self.kicks[channel] ^= 1
            self.delays[channel].value = delay
            self.kick_handles[channel].value = self.kicks[channel]

    def settle_waiters(self):
        for waiter in list(self.waiters):
            elapsed = self.cycle - waiter.start
            if waiter.condition(self.controls):
                waiter.cycles = elapsed
            elif elapsed >= waiter.limit:
                waiter.cycles = None
            else:
                continue
            self.waiters.remove(waiter)
            waiter.event.set()

    async def wait(self, condition, limit):
        """Reference cycles until the condition holds on the controls, or None past the limit."""
        if self.errors:
            return None
        if self.controls is not None and condition(self.controls):
            return 0

        # count from the present reference cycle, which runs ahead of self.cycle through a standby
        now = self.cycle
        if self.origin_ps is not None:
            now = max(now, round((int(get_sim_time("ps")) - self.origin_ps) / PERIOD_PS))
        waiter = Waiter(condition, limit, start=now)
        self.waiters.append(waiter)
        await waiter.event.wait()
        return waiter.cycles

    async def cycles(self, count):
        await self.wait(lambda controls: False, count)

    def stop(self, error):
        """Record why the plant stopped and release every waiter with no result."""
        self.errors.append(f"cycle {self.cycle}: {error}")
        self.dut._log.warning(f"plant stopped: {self.errors[-1]}")
        for waiter in self.waiters:
            waiter.cycles = None
            waiter.event.set()
        self.waiters = []

    async def watch_reset(self):
        while True:
            await Edge(self.dut.div_rst)
            if self.dut.div_rst.value == 1:
                self.reset_ps = int(get_sim_time("ps"))
            else:
                self.released_ps = int(get_sim_time("ps"))

    async def run(self):
        cocotb.start_soon(self.watch_reset())
        try:
            await self.steps()
        except (LoopError, PlantError, UnknownControl) as error:
            self.stop(error)

    async def steps(self):
        dut = self.dut

        # The raw string read costs a tenth of building a LogicArray each cycle.
        controls_handle = dut.controls._handle
        await RisingEdge(dut.ref_late)
        now_ps = int(get_sim_time("ps"))
        self.origin_ps = now_ps - 1
        plant = self.plant
        self.loop = Loop(plant, 3, 30, plant.taps[1], 0.6e-9, offset_en=False, modulus=13,
                         reference_s=self.origin_ps * 1e-12)
        while True:
            value = controls_handle.get_signal_val_binstr()
            if value.strip("01"):
                raise UnknownControl(f"unknown control bit: {value}")
            word = int(value, 2)
            controls = Controls.decode(word)
            self.controls = controls
            loop = self.loop

            # standby: advance the filter in one call until rf_en or the preset moves
            if not controls.rf_en and controls.hold and controls.preset == PRESET_OFF:
                self.start_count = controls.p + 8
                self.record(word, math.nan, loop.vtune, 0.0)
                first = self.cycle
                self.cycle += 1
                self.settle_waiters()
                await First(RisingEdge(dut.rf_en), Edge(dut.preset))
                now_ps = int(get_sim_time("ps"))
                cycle = round((now_ps - self.origin_ps) / PERIOD_PS)
                loop.hold(cycle - first)
                skipped = cycle - first - 1
                self.words.extend([word] * skipped)
                self.phase.extend([math.nan] * skipped)
                self.vtune.extend([loop.vtune] * skipped)
                self.frequency.extend([0.0] * skipped)
                self.cycle = cycle
                self.settle_waiters()
                await RisingEdge(dut.ref_late)
                continue

            if controls.div_rst:
                self.start_count = controls.p + 8
            # The first divider period that starts in this cycle runs on p, a second on the modulator's next word.
            loop.queue = [controls.p + 8]
            loop.held_modulus = controls.p_next + 8

            # a divider released on the falling edge started half a cycle before this reference edge
            released = 0.0
            if controls.running and not loop.running and self.released_ps is not None:
                released = max(0, self.origin_ps + self.cycle * PERIOD_PS - self.released_ps) * 1e-12
            pairs = len(loop.pairs)
            edges = loop.step(band=controls.band, code=controls.code, preset=controls.preset,
                              hold=bool(controls.hold), offset_en=bool(controls.offset_en),
                              running=controls.running, start_count=self.start_count, released_s=released)
            self.fire(edges, now_ps)
            phase = math.nan
            if len(loop.pairs) > pairs:
                pair = loop.pairs[-1]
                phase = pair.divider_s - pair.reference_s
            del loop.pairs[:]
            self.record(word, phase, loop.vtune, loop.frequency_hz)
            self.cycle += 1
            self.settle_waiters()
            await RisingEdge(dut.ref_late)
            now_ps = int(get_sim_time("ps"))


class Case:
    """Checks of one case, written out for the bench."""

    def __init__(self, dut, name, plant_name="tt"):
        self.dut = dut
        self.name = name
        self.plant_name = plant_name
        self.checks = []
        self.completed = False
        self.plant = Plant.from_json(CASES / f"plant_{plant_name}.json")
        self.constant = float(os.environ["TRIM_HZ_PER_V"])

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.checks.append({"check": name, "ok": ok, "detail": str(detail)})
        self.dut._log.info(f"{self.name}: {'pass' if ok else 'FAIL'} {name} {detail}")
        return ok

    def write(self):
        path = Path(os.environ["LOGIC_RESULTS"]) / f"{self.name}.json"
        path.write_text(json.dumps({"case": self.name, "plant": self.plant_name, "completed": self.completed,
                                    "checks": self.checks,
                                    "cycles": self.driver.cycle if hasattr(self, "driver") else 0}, indent=1))

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, "ps", impl="gpi").start())
        await harness.reset(dut)
        self.bus = Bus(dut)
        self.driver = PlantDriver(dut, self.plant)
        cocotb.start_soon(self.driver.run())
        await self.driver.cycles(4)

    def control(self, flags):
        return harness.control(flags, self.plant.start_count - 8)

    # expected outcome from the model's rules

    def expected(self, hertz, frac_en=True):
        plant = self.plant
        nint, frac = harness.channel_word(hertz)
        target = harness.channel_hz(nint, frac if frac_en else 0)
        vlo, vmid, vhi = plant.taps
        shapes = [bandsearch.curve(*plant.bands[b]) for b in range(8)]
        vmid_hz = [float(shape(vmid)) for shape in shapes]
        tap_hz = [(float(shape(vlo)), float(shape(vhi))) for shape in shapes]
        band = bandsearch.search(vmid_hz, target, lambda b, side: tap_hz[b][side > 0])
        volts, curve = plant.bands[band]
        vlock = bandsearch.lock_voltage(volts, curve, target)
        ratio = target / harness.REFERENCE_HZ
        code, gain, _ = bandsearch.trim_for(volts, curve, vlock, plant.taps, ratio, nint, harness.REFERENCE_HZ,
                                            self.constant)
        step = 2 * nint * harness.REFERENCE_HZ / 1024
        return {"band": band, "code": code, "gain": gain, "vmid_hz": vmid_hz, "tap_hz": tap_hz,
                "target": target, "vlock": vlock, "step": step}

    def band_ok(self, band, expected):
        """The model's band, or one whose tap lies within two 1024-cycle counts as near the channel.

        A band at or below the channel at vmid is judged by how far its vhi frequency falls short of the
        channel, and a band above it by how far its vlo frequency lies beyond.
        """
        target = expected["target"]

        def beyond(b):
            low, high = expected["tap_hz"][b]
            return target - high if expected["vmid_hz"][b] <= target else low - target

        return beyond(band) <= beyond(expected["band"]) + 2 * expected["step"]

    async def calibrate(self, hertz, flags=ENABLE | FRAC_EN | OFFSET_EN, write=True):
        if write:
            nint, frac = harness.channel_word(hertz)
            await self.bus.channel(nint, frac)
            await self.bus.write(CTRL, self.control(flags))
        cycles = await self.driver.wait(lambda c: c.state == STATE_CALIBRATE and not (c.cal_done or c.cal_fail),
                                        200)
        self.check(f"calibration starts at {hertz / 1e9:.4f} GHz", cycles is not None, f"{cycles} cycles")
        cycles = await self.driver.wait(lambda c: c.state != STATE_CALIBRATE or c.cal_fail, CALIBRATION_LIMIT)
        self.check(f"calibration ends at {hertz / 1e9:.4f} GHz", cycles is not None, f"{cycles} cycles")
        return self.driver.controls

    async def lock(self, hertz, flags=ENABLE | FRAC_EN | OFFSET_EN, write=True):
        """Calibrate and lock on a channel, then judge band, code, lock and frequency."""
        frac_en = bool(flags & FRAC_EN)
        expected = self.expected(hertz, frac_en)
        controls = await self.calibrate(hertz, flags, write)
        label = f"{hertz / 1e9:.4f} GHz"
        if self.driver.errors:
            self.check(f"plant running at {label}", False, "; ".join(self.driver.errors))
            return expected
        self.check(f"cal_done at {label}", controls.cal_done and not controls.cal_fail,
                   f"cal_done {controls.cal_done} cal_fail {controls.cal_fail}")
        self.check(f"band at {label}", self.band_ok(controls.band, expected),
                   f"band {controls.band}, model {expected['band']}")
        self.check(f"trim code at {label}", abs(controls.code - expected["code"]) <= 1,
                   f"code {controls.code}, model {expected['code']} at {expected['gain'] / 1e6:.1f} MHz/V")
        released = self.driver.cycle
        cycles = await self.driver.wait(lambda c: c.locked, LOCK_LIMIT)
        self.check(f"locked at {label}", cycles is not None and cycles >= LOCK_WINDOW,
                   f"{cycles} cycles after release")
        if cycles is not None:
            await self.driver.cycles(LOCK_WINDOW)
            self.judge_lock(expected["target"], label, released + cycles)
        return expected

    def judge_lock(self, target, label, since):
        """Frequency and phase of the plant over the last lock window, and locked held since."""
        driver = self.driver
        phase = np.array(driver.phase[-LOCK_WINDOW:])
        frequency = np.array(driver.frequency[-LOCK_WINDOW:])
        half = LOCK_WINDOW // 2
        paired = np.count_nonzero(np.isfinite(phase))
        if paired < LOCK_WINDOW - 2:
            self.check(f"plant pairs every edge at {label}", False, f"{paired} of {LOCK_WINDOW}")
            return
        ppm = harness.drift_ppm(phase, PERIOD_S)
        mean_hz = float(np.mean(frequency))
        self.check(f"plant frequency at {label}", abs(ppm) < LOCK_PPM and abs(mean_hz / target - 1) < 100e-6,
                   f"{ppm:+.3f} ppm from the phase drift, mean {mean_hz / 1e9:.6f} GHz")
        lock_phase = self.plant.pump.lock_phase_s(offset_en=True)
        mean = float(np.nanmean(phase))
        self.check(f"lock point at {label}", abs(mean - lock_phase) < LOCK_PHASE_S,
                   f"{mean * 1e9:.3f} ns, the pump's {lock_phase * 1e9:.3f} ns")
        held = all(Controls.decode(w).locked for w in driver.words[since + 1:])
        self.check(f"locked held at {label}", held)


async def run_case(dut, name, plant_name, body, figures=None):
    case = Case(dut, name, plant_name)
    if figures:
        case.plant = dataclasses.replace(case.plant, **figures)
    try:
        await case.start()
        await body(case)
        errors = case.driver.errors
        case.check("plant ran to the end", not errors, "; ".join(errors))
        case.completed = True
    finally:
        case.write()


# cases

@cocotb.test()
async def fractional_lock(dut):
    async def body(case):
        await case.lock(8.2e9)
        case.check("no loss of lock", not case.driver.controls.lost)
    await run_case(dut, "fractional_lock", "tt", body)


@cocotb.test()
async def integer_lock(dut):
    async def body(case):
        await case.lock(8.125e9, ENABLE | OFFSET_EN)
        moduli = {Controls.decode(w).p + 8 for w in case.driver.words[-LOCK_WINDOW:]}
        case.check("integer modulus in lock", moduli == {13}, f"moduli {sorted(moduli)}")
    await run_case(dut, "integer_lock", "tt", body)


@cocotb.test()
async def calibration_fails(dut):
    async def body(case):
        try:
            case.expected(8.2e9)
            refused = False
        except trim.TrimRangeError:
            refused = True
        case.check("model refuses the trim", refused)
        controls = await case.calibrate(8.2e9)
        case.check("cal_fail set", controls.cal_fail and not controls.cal_done,
                   f"cal_fail {controls.cal_fail} cal_done {controls.cal_done}")
        await case.driver.cycles(LOCK_LIMIT)
        words = [Controls.decode(w) for w in case.driver.words[-LOCK_LIMIT:]]
        case.check("pump held after the failure", all(c.hold and c.preset == PRESET_MID for c in words))
        case.check("never locked", not any(c.locked for c in words))
    await run_case(dut, "calibration_fails", "tt_weak", body)


async def enter_standby(case, flags):
    await case.bus.write(CTRL, case.control(flags | STANDBY))
    cycles = await case.driver.wait(lambda c: not c.rf_en, 100)
    case.check("standby reached", cycles is not None, f"{cycles} cycles")


def standby_order(case, start, count=None, falling=False):
    """Hold first, then div_rst, then rf_en low, and the start count on p.

    hold changes on the falling edge, so it shows on the same sampled cycle as a div_rst that follows it
    half a cycle later. With start_edge set div_rst follows the falling-edge flop and rises half a cycle
    before rf_en falls, on the same sampled cycle, so that half cycle is taken from its own edge time.
    """
    words = [Controls.decode(w) for w in case.driver.words[start:]]
    held = next(i for i, c in enumerate(words) if c.hold)
    reset = next(i for i, c in enumerate(words) if c.div_rst)
    off = next(i for i, c in enumerate(words) if not c.rf_en)
    offset = words[held].offset_en
    detail = f"cycles {held}, {reset}, {off} after the write, offset_en {offset}"
    ordered = held <= reset < off
    if falling:
        lead_ps = case.driver.origin_ps + (start + off) * PERIOD_PS - case.driver.reset_ps
        ordered = held <= reset == off and lead_ps == PERIOD_PS // 2
        detail += f", div_rst high {lead_ps} ps before rf_en low"
    case.check("standby order hold, div_rst, rf_en", ordered and not offset, detail)
    count = case.plant.start_count if count is None else count
    case.check("start count on p in standby", words[off].p + 8 == count,
               f"modulus {words[off].p + 8}, start count {count}")


def wake_order(case, start):
    """rf_en, 8 cycles, div_rst released, hold seen released on the next reference edge."""
    words = [Controls.decode(w) for w in case.driver.words[start:]]
    on = next(i for i, c in enumerate(words) if c.rf_en)
    release = next(i for i, c in enumerate(words) if i > on and not c.div_rst)
    armed = next(i for i, c in enumerate(words) if i > on and not c.hold)
    case.check("wake order rf_en, 8 cycles, div_rst, hold", release - on == STARTUP and armed == release + 1,
               f"rf_en at {on}, div_rst released at {release}, hold released before {armed}")
    return start + on


@cocotb.test()
async def standby_and_wake(dut):
    async def body(case):
        await case.lock(8.2e9)
        vtune = case.driver.vtune[-1]
        start = case.driver.cycle
        await enter_standby(case, ENABLE | FRAC_EN | OFFSET_EN)
        standby_order(case, start)
        asleep = case.driver.cycle
        await Timer(20, "us")
        start = case.driver.cycle
        await case.bus.write(CTRL, case.control(ENABLE | FRAC_EN | OFFSET_EN))
        cycles = await case.driver.wait(lambda c: c.locked, LOCK_LIMIT)
        wake = wake_order(case, start)
        woken = sum(1 for w in case.driver.words[asleep:wake] if Controls.decode(w).rf_en)
        case.check("no refresh in a 20 us standby", woken == 0, f"{woken} cycles with rf_en high")
        case.check("relocked after wake", cycles is not None and cycles < LOCK_WINDOW + 2000, f"{cycles} cycles")
        states = {Controls.decode(w).state for w in case.driver.words[wake:]}
        case.check("no calibration at wake", STATE_CALIBRATE not in states, f"states {sorted(states)}")
        droop = case.driver.vtune[wake] - vtune
        case.check("filter held through standby", abs(droop) < 0.01, f"vtune moved {droop * 1e3:+.2f} mV")
        if cycles is not None:
            await case.driver.cycles(LOCK_WINDOW)
            case.judge_lock(case.expected(8.2e9)["target"], "8.2000 GHz after wake", wake + cycles)
    await run_case(dut, "standby_and_wake", "tt", body)


@cocotb.test()
async def wake_on_the_falling_edge(dut):
    async def body(case):
        driver = case.driver
        expected = await case.lock(8.2e9)

        # release edge and start count as the standby bench picks them for this plant
        period = 2 / expected["target"]
        rest = case.plant.first_edge_s + PERIOD_S - case.plant.start_count * period
        falling, count, landing = standby.release_choice(0.0, rest, period, PERIOD_S / 2)
        case.check("falling edge for a late first edge", falling,
                   f"start count {count}, {landing * 1e9:.3f} ns after R1 predicted")
        flags = ENABLE | FRAC_EN | OFFSET_EN | START_EDGE

        # standby and wake with start_edge set
        start = driver.cycle
        await case.bus.write(CTRL, harness.control(flags | STANDBY, count - 8))
        cycles = await driver.wait(lambda c: not c.rf_en, 100)
        case.check("standby reached", cycles is not None, f"{cycles} cycles")
        standby_order(case, start, count, falling=True)
        await Timer(20, "us")
        start = driver.cycle
        await case.bus.write(CTRL, harness.control(flags, count - 8))
        cycles = await driver.wait(lambda c: c.locked, LOCK_LIMIT)

        # div_rst on the falling edge, hold a cycle later
        words = [Controls.decode(w) for w in driver.words[start:]]
        on = next(i for i, c in enumerate(words) if c.rf_en)
        release = next(i for i, c in enumerate(words) if i > on and not c.div_rst)
        armed = next(i for i, c in enumerate(words) if i > on and not c.hold)
        case.check("wake order rf_en, 8 cycles and a half, div_rst, hold",
                   release - on == STARTUP + 1 and armed == release + 1,
                   f"rf_en at {on}, div_rst seen released at {release}, hold seen released at {armed}")
        phase_ps = (driver.released_ps - driver.origin_ps) % PERIOD_PS
        case.check("div_rst released on a falling ref_clk edge", phase_ps == PERIOD_PS // 2,
                   f"{phase_ps} ps after the rising edge")

        # first divider edge against the prediction
        first = next((i for i in range(start + release, len(driver.phase)) if math.isfinite(driver.phase[i])),
                     None)
        phase = math.nan if first is None else driver.phase[first]
        case.check("first divider edge pairs as predicted", abs(phase - landing) < 5e-12,
                   f"{phase * 1e9:.4f} ns after its reference edge, {landing * 1e9:.4f} ns predicted, "
                   f"{first - start - release if first is not None else None} cycles after the release")
        case.check("relocked after wake", cycles is not None and cycles < LOCK_WINDOW + 2000, f"{cycles} cycles")
        states = {Controls.decode(w).state for w in driver.words[start + on:]}
        case.check("no calibration at wake", STATE_CALIBRATE not in states, f"states {sorted(states)}")
        if cycles is not None:
            await driver.cycles(LOCK_WINDOW)
            case.judge_lock(expected["target"], "8.2000 GHz after a falling-edge wake", start + on + cycles)
    await run_case(dut, "wake_on_the_falling_edge", "slow", body, LATE_FIRST_EDGE)


@cocotb.test()
async def long_standby(dut):
    async def body(case):
        await case.lock(8.2e9)
        vtune = case.driver.vtune[-1]
        start = case.driver.cycle
        await enter_standby(case, ENABLE | FRAC_EN | OFFSET_EN)
        await Timer(10, "ms")
        await case.driver.wait(lambda c: not c.rf_en, 2 * REFRESH_CYCLES)
        end = case.driver.cycle
        await case.bus.write(CTRL, case.control(ENABLE | FRAC_EN | OFFSET_EN))
        cycles = await case.driver.wait(lambda c: c.locked, LOCK_LIMIT)
        words = [Controls.decode(w) for w in case.driver.words[start:end]]
        wakes, longest = harness.refreshes([c.rf_en for c in words])
        expected = (end - start) // REFRESH_PERIOD
        case.check("refresh every 100 us", abs(wakes - expected) <= 1 and longest < REFRESH_PERIOD,
                   f"{wakes} refreshes in {end - start} cycles, longest hold {longest} cycles")
        states = {c.state for c in words}
        case.check("refresh without calibration", STATE_CALIBRATE not in states, f"states {sorted(states)}")
        bands = {c.band for c in words}
        codes = {c.code for c in words}
        case.check("codes kept through standby", len(bands) == 1 and len(codes) == 1,
                   f"bands {sorted(bands)}, codes {sorted(codes)}")
        wake = wake_order(case, end)
        droop = case.driver.vtune[wake] - vtune
        case.check("filter restored by the refreshes", abs(droop) < 0.03, f"vtune moved {droop * 1e3:+.1f} mV")
        case.check("relocked after 10 ms", cycles is not None and cycles < LOCK_WINDOW + 2000, f"{cycles} cycles")
    await run_case(dut, "long_standby", "slow", body)


@cocotb.test()
async def channel_in_standby(dut):
    async def body(case):
        old = await case.lock(8.0e9)
        start = case.driver.cycle
        await enter_standby(case, ENABLE | FRAC_EN | OFFSET_EN)
        await Timer(10, "us")
        await case.bus.channel(*harness.channel_word(8.4e9))
        await Timer(140, "us")
        end = case.driver.cycle
        words = [Controls.decode(w) for w in case.driver.words[start:end]]
        running = [i for i, c in enumerate(words) if c.running and not c.hold]
        case.check("refresh in standby", len(running) > 500, f"{len(running)} closed-loop cycles")
        refresh_hz = np.array([case.driver.frequency[start + i] for i in running[-300:]])
        mean = float(np.mean(refresh_hz)) if len(refresh_hz) else math.nan
        case.check("refresh on the old word", abs(mean / old["target"] - 1) < 200e-6,
                   f"{mean / 1e9:.5f} GHz against {old['target'] / 1e9:.4f}")
        case.check("old band in the refresh", {c.band for c in words} == {words[0].band})
        case.check("no calibration in standby", STATE_CALIBRATE not in {c.state for c in words})
        await case.bus.write(CTRL, case.control(ENABLE | FRAC_EN | OFFSET_EN))
        await case.lock(8.4e9, write=False)
    await run_case(dut, "channel_in_standby", "tt", body)


@cocotb.test()
async def loss_of_lock(dut):
    async def body(case):
        flags = ENABLE | FRAC_EN | OFFSET_EN | AUTO_RELOCK
        expected = await case.lock(8.2e9, flags)
        pinned = expected["target"] - 20e6
        case.driver.loop.pin(pinned)
        start = case.driver.cycle
        # 0.24 % short slips a reference cycle every 410 cycles, and two slips
        # of the sampled count can take up to three
        cycles = await case.driver.wait(lambda c: not c.locked, LOST_LIMIT)
        case.check(f"lost within {LOST_LIMIT} cycles of the pin", cycles is not None, f"{cycles} cycles")
        await case.driver.cycles(4)
        controls = case.driver.controls
        case.check("lost flag", controls.lost, f"STATUS lost {controls.lost}")
        case.check("band search again", controls.state == STATE_CALIBRATE, f"state {controls.state}")
        cycles = await case.driver.wait(lambda c: c.state != STATE_CALIBRATE or c.cal_fail, CALIBRATION_LIMIT)
        controls = case.driver.controls
        case.check("pinned oscillator fails the trim", cycles is not None and controls.cal_fail,
                   f"cal_fail {controls.cal_fail}")
        locked = any(Controls.decode(w).locked for w in case.driver.words[start + 4096:])
        case.check("never locked while pinned", not locked)
        case.driver.loop.pin(None)
        await case.bus.write(CTRL, case.control(flags | CAL_START))
        await case.lock(8.2e9, flags, write=False)
    await run_case(dut, "loss_of_lock", "tt", body)


@cocotb.test()
async def frac_change(dut):
    async def body(case):
        await case.lock(8.125e9)
        nint, frac = harness.channel_word(8.4e9)
        await case.bus.write(FRAC0, frac & 0xFFFF)
        await case.driver.cycles(200)
        controls = case.driver.controls
        case.check("FRAC low word alone changes nothing", controls.state == STATE_LOOP and controls.locked)
        await case.bus.write(FRAC1, frac >> 16)
        await case.lock(8.4e9, write=False)
    await run_case(dut, "frac_change", "tt", body)


@cocotb.test()
async def integer_boundary(dut):
    async def body(case):
        await case.lock(8.124e9)
        start = case.driver.cycle
        nint, frac = harness.channel_word(8.126e9)
        await case.bus.write(NINT, nint)
        await case.driver.cycles(300)
        await case.bus.write(FRAC0, frac & 0xFFFF)
        await case.driver.cycles(300)
        words = [Controls.decode(w) for w in case.driver.words[start:]]
        case.check("NINT and FRAC low staged only", all(c.state == STATE_LOOP and c.locked for c in words[4:]))
        await case.bus.write(FRAC1, frac >> 16)
        await case.lock(8.126e9, write=False)
        lost = any(Controls.decode(w).lost for w in case.driver.words[start:])
        case.check("no loss of lock across the boundary", not lost)
    await run_case(dut, "integer_boundary", "tt", body)


@cocotb.test()
async def refused_nint(dut):
    async def body(case):
        expected = await case.lock(8.2e9)
        start = case.driver.cycle
        for name, nint, frac in (("NINT 16", 16, 0), ("NINT 7", 7, 0), ("NINT 14 with a fraction", 14, 1 << 20)):
            await case.bus.channel(nint, frac)
            await case.driver.cycles(50)
            status = await case.bus.status()
            case.check(f"{name} refused", status["refused"] and status["state"] == STATE_LOOP and status["locked"],
                       f"{status}")
            await case.bus.write(harness.STATUS, 1 << 4)
        await case.driver.cycles(LOCK_WINDOW)
        states = {Controls.decode(w).state for w in case.driver.words[start:]}
        case.check("no calibration after refusals", states == {STATE_LOOP}, f"states {sorted(states)}")
        case.judge_lock(expected["target"], "8.2000 GHz after refusals", start)
    await run_case(dut, "refused_nint", "tt", body)


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit known after reset, counted for unknown_outputs."""
    path = Path(os.environ["LOGIC_RESULTS"]) / "reset.json"
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, "ps", impl="gpi").start())
    unknown = {}

    # outputs while rst_n is low, then after its release at every read address
    dut.rst_n.value = 1
    dut.bus_write.value = 0
    dut.bus_address.value = 0
    dut.bus_write_data.value = 0
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await FallingEdge(dut.ref_clk)
    await ReadOnly()
    for name in harness.OUTPUTS:
        count = harness.unknown_bits(getattr(dut, name).value)
        if count:
            unknown[f"{name} in reset"] = count
    await harness.reset(dut)
    bus = Bus(dut)
    for address in range(8):
        await bus.select(address)
        for name in harness.OUTPUTS:
            count = harness.unknown_bits(getattr(dut, name).value)
            if count:
                unknown[f"{name} at address {address}"] = count
    dut._log.info(f"reset: unknown output bits {unknown}")
    path.write_text(json.dumps({"unknown_outputs": sum(unknown.values()), "bits": unknown}))
