"""Sampled loop in z"""

import math

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

REFERENCE_HZ = 312.5e6


class SampledError(ValueError):
    pass


class SampledLoop:
    """The charge-pump loop sampled once a reference cycle, as a discrete control system.

    Each cycle the PFD turns the edge-time error e (divider edge less reference edge) into a charge
    pump_a * e, which lands on vctrl at the edge that ends the pulse. The filter and the oscillator then
    run freely until the next divider edge, so the filter's state equations over one cycle make the loop
    exact for small errors. A continuous loop needs half a cycle of delay to stand for this sampling
    (LinearLoop); here it comes from the sampling itself, and delay_s adds only what lies beyond it.
    """

    def __init__(self, network, pump_a, gain_hz_per_v, ratio, reference_hz=REFERENCE_HZ, delay_s=0.0):
        for name, value in (("pump_a", pump_a), ("gain_hz_per_v", gain_hz_per_v), ("ratio", ratio),
                            ("reference_hz", reference_hz)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SampledError(f"{name} = {value!r} is not a positive number")
        self.period = 1 / reference_hz
        if not (math.isfinite(delay_s) and 0 <= delay_s < self.period):
            raise SampledError(f"a charge delay of {delay_s!r} s is not within one cycle")
        self.network = network
        self.pump_a = float(pump_a)

        # filter states, then the divider edge's advance, which integrates the oscillator's offset
        filter_matrix = network.state_matrix()
        size = filter_matrix.shape[0]
        matrix = np.zeros((size + 1, size + 1))
        matrix[:size, :size] = filter_matrix
        matrix[size, 2] = gain_hz_per_v / (ratio * reference_hz)
        charge = np.zeros(size + 1)
        charge[1] = 1 / network.c2

        # one cycle exactly: the charge steps vctrl delay_s after the sample
        cycle = expm(matrix * self.period)
        landing = expm(matrix * (self.period - delay_s)) @ charge
        output = np.zeros(size + 1)
        output[size] = 1.0
        self.advance = control.ss(cycle, landing.reshape(-1, 1), output.reshape(1, -1), 0, dt=self.period)
        self.open_loop = self.pump_a * self.advance
        self.error = control.feedback(1, self.open_loop)

    def step(self, step_s, cycles):
        """Edge-time error on each cycle from the one that meets a reference edge step_s later."""
        if not (isinstance(cycles, int) and cycles > 1):
            raise SampledError(f"{cycles!r} cycles is not a count above one")
        times = np.arange(cycles) * self.period
        _, response = control.step_response(self.error, times)
        return -float(step_s) * np.squeeze(response)

    def open_loop_at(self, hertz):
        """Open loop on the unit circle at each frequency between zero and half the reference."""
        hertz = np.atleast_1d(np.asarray(hertz, dtype=float))
        if np.any(hertz <= 0) or np.any(hertz >= 0.5 / self.period):
            raise SampledError("a sampled loop is read only between zero and half the reference")
        return np.array([complex(control.evalfr(self.open_loop, np.exp(2j * np.pi * f * self.period)))
                         for f in hertz])

    def crossover_hz(self):
        """Unity-gain frequency of the sampled open loop, below half the reference."""
        grid = np.logspace(3, math.log10(0.45 / self.period), 400)
        gain = np.log(np.abs(self.open_loop_at(grid)))
        crossings = np.nonzero(np.diff(np.sign(gain)) != 0)[0]
        if len(crossings) != 1:
            raise SampledError(f"the sampled open loop crosses unity {len(crossings)} times")
        index = crossings[0]
        log_f = brentq(lambda x: math.log(abs(self.open_loop_at(math.exp(x))[0])),
                       math.log(grid[index]), math.log(grid[index + 1]), xtol=1e-12)
        return math.exp(log_f)

    def phase_margin_deg(self):
        """180 degrees plus the open loop's phase at crossover; the loop is -180 degrees in band."""
        phase = math.degrees(np.angle(self.open_loop_at(self.crossover_hz())[0]))
        return float(180.0 + phase)
