"""Block figures of one corner"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.filter import FilterError, Network

REFERENCE_HZ = 312.5e6
BANDS = range(8)


class PlantError(ValueError):
    pass


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{name} = {value!r} is not a finite number")
    if positive and not value > 0:
        raise PlantError(f"{name} = {value!r} is not positive")
    return float(value)


def _array(value, name, length=None, rising=False, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise PlantError(f"{name} is not a list of numbers") from error
    if array.ndim != 1 or array.size < 2:
        raise PlantError(f"{name} needs at least two values")
    if length is not None and array.size != length:
        raise PlantError(f"{name} has {array.size} values where {length} are needed")
    if not np.all(np.isfinite(array)):
        raise PlantError(f"{name} holds a value that is not finite")
    if rising and np.any(np.diff(array) <= 0):
        raise PlantError(f"{name} does not rise")
    if positive and np.any(array <= 0):
        raise PlantError(f"{name} holds a value that is not positive")
    return array


@dataclass
class Pump:
    """Per-unit currents across the window, the PFD reset pulse and the charge against phase curves.

    Charge is the net charge into vctrl over one reference cycle at charge_code, against the divider edge
    less the reference edge, with the offset on and with it off, taken with vctrl at charge_vctrl. The
    curve with the offset off has phases of its own when charge_off_phase_s is given.
    """

    volts: np.ndarray
    unit_up_a: np.ndarray
    unit_dn_a: np.ndarray
    unit_offset_a: np.ndarray
    reset_s: float
    charge_code: int
    charge_vctrl: float
    charge_phase_s: np.ndarray
    charge_on_c: np.ndarray
    charge_off_c: np.ndarray
    charge_off_phase_s: np.ndarray = None

    def __post_init__(self):
        self.volts = _array(self.volts, "pump volts", rising=True)
        count = self.volts.size
        self.unit_up_a = _array(self.unit_up_a, "pump unit_up_a", count, positive=True)
        self.unit_dn_a = _array(self.unit_dn_a, "pump unit_dn_a", count, positive=True)
        self.unit_offset_a = _array(self.unit_offset_a, "pump unit_offset_a", count, positive=True)
        self.reset_s = _number(self.reset_s, "pump reset_s", positive=True)
        if isinstance(self.charge_code, bool) or not isinstance(self.charge_code, int) or not 1 <= self.charge_code <= 63:
            raise PlantError(f"pump charge_code = {self.charge_code!r} is not a code from 1 to 63")
        self.charge_vctrl = _number(self.charge_vctrl, "pump charge_vctrl")
        self.charge_phase_s = _array(self.charge_phase_s, "pump charge_phase_s", rising=True)
        self.charge_on_c = _array(self.charge_on_c, "pump charge_on_c", self.charge_phase_s.size)
        if self.charge_off_phase_s is None:
            self.charge_off_phase_s = self.charge_phase_s.copy()
        self.charge_off_phase_s = _array(self.charge_off_phase_s, "pump charge_off_phase_s", rising=True)
        self.charge_off_c = _array(self.charge_off_c, "pump charge_off_c", self.charge_off_phase_s.size)
        for phases in (self.charge_phase_s, self.charge_off_phase_s):
            if not phases[0] < 0 < phases[-1]:
                raise PlantError("pump charge curves must span both signs of phase error")
        self._shapes = {}

    def currents(self, vctrl, code):
        """Up, dn and offset currents at a code and control voltage."""
        up = float(np.interp(vctrl, self.volts, self.unit_up_a)) * code
        dn = float(np.interp(vctrl, self.volts, self.unit_dn_a)) * code
        offset = float(np.interp(vctrl, self.volts, self.unit_offset_a)) * code
        return up, dn, offset

    def charge(self, phase_s, code, offset_en=True):
        """Net charge per reference cycle from the measured curve, scaled to the code.

        A monotone cubic through the points keeps the bends of a straight-line interpolation out of the
        noise folding; beyond the points the curve goes on at its end slopes.
        """
        key = bool(offset_en)
        phases = self.charge_phase_s if offset_en else self.charge_off_phase_s
        if key not in self._shapes:
            curve = self.charge_on_c if offset_en else self.charge_off_c
            self._shapes[key] = PchipInterpolator(phases, curve, extrapolate=False)
        shape = self._shapes[key]
        phase = np.asarray(phase_s, dtype=float)
        low, high = phases[0], phases[-1]
        inside = np.clip(phase, low, high)
        slope = shape.derivative()
        charge = shape(inside) + np.where(phase < low, slope(low) * (phase - low), 0.0) \
            + np.where(phase > high, slope(high) * (phase - high), 0.0)
        return charge * (code / self.charge_code)

    def pulse_charge(self, phase_s, code, vctrl, offset_en=True, reference_hz=REFERENCE_HZ):
        """Charge of the pulse model alone: up and dn currents over the edges and the reset pulse."""
        up, dn, offset = self.currents(vctrl, code)
        phase_s = np.asarray(phase_s, dtype=float)
        late = np.maximum(phase_s, 0.0)
        early = np.maximum(-phase_s, 0.0)
        charge = up * (late + self.reset_s) - dn * (early + self.reset_s)
        if offset_en:
            charge = charge - offset / reference_hz
        return charge

    def lock_phase_s(self, code=None, offset_en=True):
        """Phase error at which the measured curve gives no net charge, on the side the offset sets."""
        curve = self.charge_on_c if offset_en else self.charge_off_c
        phases = self.charge_phase_s if offset_en else self.charge_off_phase_s
        crossings = np.nonzero(np.diff(np.sign(curve)) > 0)[0]
        if len(crossings) == 0:
            raise PlantError("the charge curve never rises through zero")
        index = crossings[-1] if offset_en else crossings[np.argmin(np.abs(phases[crossings]))]
        x0, x1 = phases[index], phases[index + 1]
        y0, y1 = curve[index], curve[index + 1]
        return float(x0 - y0 * (x1 - x0) / (y1 - y0))


@dataclass
class Plant:
    """What the loop model needs of the blocks at one corner, each field from a simulation at that corner."""

    corner: str
    vcc: float
    taps: tuple
    tap_ohm: float
    bands: dict
    network: Network
    pump: Pump
    hold_leak_a: float
    vtune_leak_a: float
    standby_vtune_leak_a: float
    first_edge_s: float
    start_count: int
    reference_hz: float = REFERENCE_HZ
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise PlantError("corner must be a name")
        self.vcc = _number(self.vcc, "vcc", positive=True)
        taps = _array(self.taps, "taps", 3, rising=True)
        self.taps = tuple(float(v) for v in taps)
        self.tap_ohm = _number(self.tap_ohm, "tap_ohm", positive=True)
        if not isinstance(self.bands, dict) or not self.bands:
            raise PlantError("bands must map band numbers to tuning curves")
        bands = {}
        for band, curve in self.bands.items():
            try:
                number = int(band)
            except (TypeError, ValueError) as error:
                raise PlantError(f"band {band!r} is not a number") from error
            if number not in BANDS or str(number) != str(band).strip():
                raise PlantError(f"band {band!r} is not one of 0..7")
            if not isinstance(curve, (list, tuple)) or len(curve) != 2:
                raise PlantError(f"band {band} curve must be [volts, hertz]")
            volts = _array(curve[0], f"band {band} volts", rising=True)
            hertz = _array(curve[1], f"band {band} hertz", volts.size, rising=True, positive=True)
            bands[number] = (volts, hertz)
        self.bands = bands
        if not isinstance(self.network, Network):
            raise PlantError("network must be a filter Network")
        if not isinstance(self.pump, Pump):
            raise PlantError("pump must be a Pump")
        self.hold_leak_a = _number(self.hold_leak_a, "hold_leak_a")
        self.vtune_leak_a = _number(self.vtune_leak_a, "vtune_leak_a")
        self.standby_vtune_leak_a = _number(self.standby_vtune_leak_a, "standby_vtune_leak_a")
        # A plant for runs that never release the divider from reset may leave both out.
        if (self.first_edge_s is None) != (self.start_count is None):
            raise PlantError("first_edge_s and start_count come together")
        if self.first_edge_s is not None:
            self.first_edge_s = _number(self.first_edge_s, "first_edge_s")
            if isinstance(self.start_count, bool) or not isinstance(self.start_count, int) or \
                    not 8 <= self.start_count <= 15:
                raise PlantError(f"start_count = {self.start_count!r} is not a modulus from 8 to 15")
        self.reference_hz = _number(self.reference_hz, "reference_hz", positive=True)

    @property
    def period_s(self):
        return 1 / self.reference_hz

    def to_dict(self):
        network = {name: getattr(self.network, name) for name in ("r1", "c1", "c2", "r3", "c3", "rb", "cb")}
        pump = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                for name, value in vars(self.pump).items() if not name.startswith("_")}
        return {
            "corner": self.corner, "vcc": self.vcc, "taps": list(self.taps), "tap_ohm": self.tap_ohm,
            "bands": {str(b): [v.tolist(), f.tolist()] for b, (v, f) in sorted(self.bands.items())},
            "network": network, "pump": pump,
            "hold_leak_a": self.hold_leak_a, "vtune_leak_a": self.vtune_leak_a,
            "standby_vtune_leak_a": self.standby_vtune_leak_a,
            "first_edge_s": self.first_edge_s, "start_count": self.start_count,
            "reference_hz": self.reference_hz, "source": dict(self.source),
        }

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise PlantError("plant data must be a mapping")
        names = ["corner", "vcc", "taps", "tap_ohm", "bands", "network", "pump", "hold_leak_a", "vtune_leak_a",
                 "standby_vtune_leak_a", "first_edge_s", "start_count"]
        missing = [name for name in names if name not in data]
        if missing:
            raise PlantError(f"plant data lacks {', '.join(missing)}")
        network_data, pump_data = data["network"], data["pump"]
        if not isinstance(network_data, dict) or not isinstance(pump_data, dict):
            raise PlantError("network and pump must be mappings")
        try:
            network = Network(**network_data)
        except TypeError as error:
            raise PlantError(f"network: {error}") from error
        except FilterError as error:
            raise PlantError(str(error)) from error
        try:
            pump = Pump(**pump_data)
        except TypeError as error:
            raise PlantError(f"pump: {error}") from error
        extra = set(data) - set(names) - {"reference_hz", "source", "comment"}
        if extra:
            raise PlantError(f"plant data has unknown fields {', '.join(sorted(extra))}")
        return cls(data["corner"], data["vcc"], data["taps"], data["tap_ohm"], data["bands"], network, pump,
                   data["hold_leak_a"], data["vtune_leak_a"], data["standby_vtune_leak_a"], data["first_edge_s"],
                   data["start_count"], data.get("reference_hz", REFERENCE_HZ), data.get("source", {}))

    def to_json(self, path, comment=None):
        data = self.to_dict()
        if comment:
            data = {"comment": comment, **data}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise PlantError(f"{path}: cannot read ({error.strerror or error})") from error
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: not JSON ({error})") from error
        return cls.from_dict(data)
