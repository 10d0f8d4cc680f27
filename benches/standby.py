#!/usr/bin/env python3
"""Standby and wake at one corner"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import standby  # noqa: E402


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main():
    started = time.time()
    try:
        corner = standby.Corner.from_environment(os.environ)
        runner = standby.Runner(corner, ROOT, os.environ, log=lambda line: print(line, flush=True))
        print(f"standby: corner {corner.name}", flush=True)
        stress, devices = standby.standby_stress(runner)
        print(f"standby: worst thin-oxide stress {stress.volts:.3f} V on {stress.device} between {stress.pair[0]} "
              f"and {stress.pair[1]}, {devices} devices", flush=True)
        print("# schematic: operating points of the RF group and the reference path, rf_en low, vtune at each "
              "end of the window")
        figure("stress_v", stress.volts)
        fall = standby.fall_stress(runner)
        print(f"standby: worst thin-oxide stress through the rf_en fall {fall.stress.volts:.3f} V on "
              f"{fall.stress.device} between {fall.stress.pair[0]} and {fall.stress.pair[1]} at "
              f"{fall.stress.time_s * 1e9:.2f} ns, {fall.devices} devices", flush=True)
        print("# schematic: fall run of every block of the synth, the divider released from its parked state and the "
              "oscillator kicked, then the pump and PFD held, div_rst asserted and rf_en low, until vbn_rf is under "
              "50 mV, at steps of up to 80 ps, every node of every thin-oxide device judged from the hold")
        figure("stress_v", fall.stress.volts)
        result = standby.measure_wake(runner, stress, devices)
    except standby.StandbyError as error:
        print(f"Error: {error}", flush=True)
        return 1

    rise = result.rise
    print(f"standby: worst thin-oxide stress through the rf_en rise {rise.volts:.3f} V on {rise.device} between "
          f"{rise.pair[0]} and {rise.pair[1]} at {rise.time_s * 1e9:.2f} ns", flush=True)
    print("# schematic: wake run at steps of up to 12 ps, every node of the thin-oxide devices of the bias, "
          "reference receiver, oscillator, output buffer, div2, divider and PFD; the pump and filter are not in "
          "this deck, their inputs and bias taps stay static through the wake, and the DC points and the fall run "
          "judge them")
    figure("stress_v", rise.volts)

    ready = result.startup
    wake = result.release
    print(f"standby: RF bias settled {ready.bias_s * 1e9:.2f} ns and tank {ready.oscillator_s * 1e9:.2f} ns after "
          f"rf_en, tank swing {ready.amplitude:.3f} V peak to peak differential", flush=True)
    edge = "a falling ref_clk edge" if result.falling else "R0"
    print(f"standby: start count {result.start} on {edge} from the probes' "
          f"{result.probe_latency_rest_s * 1e9:.3f} ns of release latency besides {result.probe_start} periods of "
          f"{result.period_s * 1e12:.2f} ps and "
          f"{result.release_delay_s * 1e12:.0f} ps from R0 to div_rst, predicted "
          f"{result.predicted_offset_s * 1e9:.3f} ns after R1", flush=True)

    print("# wake on transistors: bias, reference receiver, oscillator, dividers and PFD, kit-cell logic stand-in")
    figure("startup_ns", ready.seconds * 1e9)
    figure("start_count", result.start, 2)
    figure("first_edge_ns", wake.delay_s * 1e9)
    figure("first_edge_offset_ns", wake.offset_s * 1e9)
    figure("release_latency_ns", wake.latency_s * 1e9)
    figure("up_pulse_ns", result.up_pulse_s * 1e9)

    # first edge at each probe phase
    phases = ", ".join(f"{run} at tank phase {phase:.2f}" for run, phase in zip(result.probe_runs, result.phases))
    print(f"# schematic: wake's div_rst and R1 with the release latency of {phases}")
    for offset in result.phase_offsets_s:
        figure("first_edge_offset_ns", offset * 1e9)
        figure("first_edge_ns", (offset + wake.r1_s - wake.r0_s) * 1e9)
    worst, offset = standby.worst_offset(result.phase_offsets_s)
    print(f"standby: worst first edge {offset * 1e9:.3f} ns after R1, {result.probe_runs[worst]} at tank phase "
          f"{result.phases[worst]:.2f}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    own = usage.ru_utime + usage.ru_stime
    print(f"standby: {time.time() - started:.0f} s in all, {runner.cpu_s:.0f} s of ngspice CPU and {own:.0f} s "
          f"of its own, {(runner.cpu_s + own) / 60:.1f} CPU minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
