"""Simulator runs under signoff"""

import os
import subprocess
import threading
from pathlib import Path

# Options for an operating point that fails both of ngspice's paths, in the order they are tried. The bias
# block's bandgap core runs to nan in some decks at some corners, and each deck converged with one of these
# though not always the same one; 1 Gohm on every node moves a node held by a microamp by about a millivolt.
OP_FALLBACKS = (".option gmin=1e-11", ".option rshunt=1e10", ".option rshunt=1e10 gmin=1e-11", ".option rshunt=1e9")

# kit cells of the logic stand-ins, and the logic's clock input that loads ref_clk
STDCELL_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
                 / "sg13g2_stdcell.spice")
LOGIC_CLOCK = Path(__file__).resolve().parent.parent / "benches" / "logic_clock.spice"
LOGIC_INCLUDES = (f".include {STDCELL_SPICE}", f".include {LOGIC_CLOCK}")

SETTINGS = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]


def corner_settings(error):
    """Name, vdd, vcc, temp, header, netlist and run folder of the corner that signoff runs.

    error is the caller's exception class, raised when a setting is unset or not a number.
    """
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise error(f"not run under signoff: {', '.join(missing)} unset")
    try:
        vdd, vcc, temp = (float(os.environ[name]) for name in SETTINGS[1:4])
    except ValueError as failure:
        raise error(f"corner setting is not a number: {failure}") from failure
    return (os.environ["SIGNOFF_CORNER"], vdd, vcc, temp,
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])


def run_counted(command, folder, log_path, timeout_s, errors_path=None):
    """Exit code, CPU seconds and whether it was stopped, for one command with its output in log_path.

    The child is reaped here with wait4, so its CPU stays its own while other threads run simulators beside it.
    A command still running after timeout_s is killed. With errors_path its standard error goes there instead.
    """
    expired = threading.Event()
    with open(log_path, "w") as log, open(errors_path or os.devnull, "w") as errors:
        process = subprocess.Popen(command, cwd=folder, stdout=log,
                                   stderr=errors if errors_path else subprocess.STDOUT)

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout_s, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()

    # tell Popen the child is reaped, so it never waits on the pid again
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, expired.is_set()
