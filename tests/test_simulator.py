"""Simulator runs under signoff"""

import sys

import pytest

from tools import simulator

SETTINGS = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08", "SIGNOFF_VCC": "2.375", "SIGNOFF_TEMP": "125",
            "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run"}


class SettingError(Exception):
    pass


def test_corner_settings_read_in_order(monkeypatch):
    print("settings: a slow corner read back in order, numbers as numbers")
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    assert simulator.corner_settings(SettingError) == ("slow", 1.08, 2.375, 125.0, "header.spice", "cells.spice",
                                                       "run")


@pytest.mark.parametrize("name", ["SIGNOFF_VCC", "SIGNOFF_DIR"])
def test_corner_settings_refuse_a_missing_one(monkeypatch, name):
    print(f"settings: {name} unset is refused with the caller's error")
    for setting, value in SETTINGS.items():
        monkeypatch.setenv(setting, value)
    monkeypatch.delenv(name)
    with pytest.raises(SettingError, match=name):
        simulator.corner_settings(SettingError)


def test_corner_settings_refuse_a_garbled_number(monkeypatch):
    print("settings: a temperature that is no number is refused")
    for setting, value in SETTINGS.items():
        monkeypatch.setenv(setting, value)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SettingError, match="not a number"):
        simulator.corner_settings(SettingError)


def test_run_counted_reports_its_own_cpu_and_a_stop(tmp_path):
    print("run: a busy child counts its CPU, a sleeping one past its time is stopped")
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
            "while time.process_time() < end: pass\nraise SystemExit(2)"]
    code, cpu, stopped = simulator.run_counted(busy, tmp_path, tmp_path / "busy.log", 60)
    assert (code, stopped) == (2, False)
    assert 0.25 <= cpu < 2.0
    code, _, stopped = simulator.run_counted([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path,
                                             tmp_path / "sleep.log", 0.5)
    assert stopped and code == -9


def test_run_counted_keeps_the_error_stream_apart_when_asked(tmp_path):
    print("run: both streams in one log, then standard error in a file of its own")
    talk = [sys.executable, "-c", "import sys\nprint('out line', flush=True)\nprint('err line', file=sys.stderr)"]
    code, _, stopped = simulator.run_counted(talk, tmp_path, tmp_path / "both.log", 60)
    both = (tmp_path / "both.log").read_text()
    assert (code, stopped) == (0, False) and "out line" in both and "err line" in both
    simulator.run_counted(talk, tmp_path, tmp_path / "out.log", 60, errors_path=tmp_path / "err.log")
    assert (tmp_path / "out.log").read_text() == "out line\n"
    assert (tmp_path / "err.log").read_text() == "err line\n"
