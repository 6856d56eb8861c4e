import bisect
import json
import math
from dataclasses import asdict, dataclass, field, fields, is_dataclass
from pathlib import Path

BANDS = 8
TAIL_CODES = 4
PUMP_TRIMS = 4
PUMP_CHARGE_POINTS = 5
DTC_CODES = 1024
FLOP_TRIMS = 256


# absent from sets measured before the VCO's load was
OPTIONAL = ("noise", "vco_load", "vco_load_slow", "vco_fast_share", "vco_lag")

# the comparisons behind the early and wide outputs; null in a set that the loop bench
# measures, since its step response reads neither, and reading them there fails
COMPARISONS = ("pfd_window", "sign_flop_threshold")


class ParamsError(ValueError):
    pass


@dataclass
class TuningCurve:
    """Frequency against control voltage of one band, from transient runs."""

    vctrl: list
    frequency: list


@dataclass
class NoiseDensities:
    """One-sided densities on a common offset grid.

    The oscillator's free-running L(f) (dBc/Hz) is vco_phase_noise, the sum of
    its tank noise through the impulse sensitivity function (vco_tank) and the
    frequency modulation by its varactor bias (vco_varactor) and tail current
    (vco_tail). The pump's output current noise (A^2/Hz) is pump_current with its
    switches conducting, and for the model pump_always_on with them open, which
    reaches vctrl all the time, and the excess that reaches it only during the
    pulses, as white and flicker parts. filter_current is the loop filter's own
    noise as a current into vctrl. The jitter densities are those of the edge
    times at each block's output. The split parts are absent from sets measured
    before they were, and the jitter estimate refuses such a set."""

    frequency: list
    vco_phase_noise: list
    pump_current: list
    ref_buffer_jitter: list
    divider_jitter: list
    dtc_jitter: list
    vco_tank: list = None
    vco_varactor: list = None
    vco_tail: list = None
    pump_always_on: list = None
    pump_pulsed_white: list = None
    pump_pulsed_flicker: list = None
    filter_current: list = None

    SPLIT = ("vco_tank", "vco_varactor", "vco_tail", "pump_always_on", "pump_pulsed_white",
             "pump_pulsed_flicker", "filter_current")

    def __post_init__(self):
        for name in self.SPLIT:
            values = getattr(self, name)
            if values is None:
                continue
            _series("noise." + name, values, len(self.frequency))
            if not name.startswith("vco_") and any(value < 0 for value in values):
                raise ParamsError(f"noise.{name} must not be negative")

    @property
    def split(self):
        return all(getattr(self, name) is not None for name in self.SPLIT)


@dataclass
class Params:
    """Measured parameters of one corner, in SI units.

    divider_delay runs from the tank's rising crossing to the fb edge with
    the DTC at code 0, and dtc_delay is relative to code 0. The static error
    and the sign flop's thresholds are fb minus ref at the pfd's inputs.

    pump_up and pump_down are the pump's DC currents. The loop takes its
    gain from pump_charge_gain instead: for each trim, the charge into
    vctrl a cycle per second of edge offset (A) at each of pump_charge_vctrl,
    from short pulses as the pfd gives them, or None for a trim that was not
    measured. hold_resistance is the preset
    path from the top of C1 to the bias, switch included.

    The VCO loads vctrl with vco_load at the reference rate and with a further
    vco_load_slow that charges through the varactor bias. vco_fast_share of a
    vctrl step reaches the varactors at once and the rest follows with the
    time constant vco_lag. A set written before these were measured reads as
    a VCO with no load and no lag.

    pfd_window and sign_flop_threshold may be None (null in JSON), for a set
    measured without them. Reading either from such a set raises ParamsError."""

    corner: str
    run: str
    fref: float
    vdd: float
    bands: list
    amplitude: list
    amp_high_threshold: float
    amp_low_threshold: float
    pump_up: list
    pump_down: list
    pump_charge_vctrl: list
    pump_charge_gain: list
    static_error: float
    pfd_reset_delay: float
    pfd_window: float
    r1: float
    c1: float
    c2: float
    hold_resistance: float
    vlo: float
    vmid: float
    vhi: float
    dtc_delay: list
    divider_delay: float
    ref_buffer_delay: float
    sign_flop_threshold: list
    vco_load: float = 0.0
    vco_load_slow: float = 0.0
    vco_fast_share: float = 1.0
    vco_lag: float = 0.0
    noise: NoiseDensities = field(default=None)

    def __post_init__(self):
        self.bands = [band if isinstance(band, TuningCurve) else TuningCurve(**band)
                      for band in self.bands]
        if isinstance(self.noise, dict):
            self.noise = NoiseDensities(**self.noise)
        self.validate()

    def validate(self):
        for name in ("fref", "vdd", "r1", "c1", "c2", "hold_resistance", "vlo", "vmid", "vhi",
                     "pfd_reset_delay", "amp_high_threshold", "amp_low_threshold"):
            _positive(name, getattr(self, name))
        if self.holds("pfd_window"):
            _positive("pfd_window", self.pfd_window)
        for name in ("static_error", "divider_delay", "ref_buffer_delay"):
            _finite(name, getattr(self, name))
        if not self.vlo < self.vmid < self.vhi:
            raise ParamsError("presets must rise from vlo to vhi")
        if self.amp_low_threshold >= self.amp_high_threshold:
            raise ParamsError("amp_detect's low threshold must lie below its high one")

        for name in ("vco_load", "vco_load_slow", "vco_lag"):
            _finite(name, getattr(self, name))
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} must not be negative, got {getattr(self, name)!r}")
        _finite("vco_fast_share", self.vco_fast_share)
        if not 0 < self.vco_fast_share <= 1:
            raise ParamsError(f"vco_fast_share must lie in (0, 1], got {self.vco_fast_share!r}")
        if (self.vco_fast_share < 1 or self.vco_load_slow > 0) and self.vco_lag <= 0:
            raise ParamsError("a VCO tuning that lags needs a positive vco_lag")

        if len(self.bands) != BANDS:
            raise ParamsError(f"expected {BANDS} bands, got {len(self.bands)}")
        for index, band in enumerate(self.bands):
            name = f"bands[{index}]"
            _series(name + ".vctrl", band.vctrl, None, minimum=2)
            _series(name + ".frequency", band.frequency, len(band.vctrl), positive=True)
            if any(b <= a for a, b in zip(band.vctrl, band.vctrl[1:])):
                raise ParamsError(f"{name}.vctrl must rise")
        middles = [sum(band.frequency) / len(band.frequency) for band in self.bands]
        if any(b <= a for a, b in zip(middles, middles[1:])):
            raise ParamsError("bands must rise in frequency from band 0")

        _series("amplitude", self.amplitude, TAIL_CODES)
        _series("pump_up", self.pump_up, PUMP_TRIMS, positive=True)
        _series("pump_down", self.pump_down, PUMP_TRIMS, positive=True)
        _series("pump_charge_vctrl", self.pump_charge_vctrl, PUMP_CHARGE_POINTS)
        if any(b <= a for a, b in zip(self.pump_charge_vctrl, self.pump_charge_vctrl[1:])):
            raise ParamsError("pump_charge_vctrl must rise")
        if not isinstance(self.pump_charge_gain, (list, tuple)) or len(self.pump_charge_gain) != PUMP_TRIMS:
            raise ParamsError(f"pump_charge_gain must hold one row for each of {PUMP_TRIMS} trims")
        for trim, row in enumerate(self.pump_charge_gain):
            if row is not None:
                _series(f"pump_charge_gain[{trim}]", row, PUMP_CHARGE_POINTS, positive=True)
        if all(row is None for row in self.pump_charge_gain):
            raise ParamsError("pump_charge_gain holds no measured trim")
        _series("dtc_delay", self.dtc_delay, DTC_CODES)
        if self.holds("sign_flop_threshold"):
            _series("sign_flop_threshold", self.sign_flop_threshold, FLOP_TRIMS)

        if self.noise is not None:
            grid = self.noise.frequency
            _series("noise.frequency", grid, None, minimum=2, positive=True)
            if any(b <= a for a, b in zip(grid, grid[1:])):
                raise ParamsError("noise.frequency must rise")
            _series("noise.vco_phase_noise", self.noise.vco_phase_noise, len(grid))
            for name in ("pump_current", "ref_buffer_jitter", "divider_jitter", "dtc_jitter"):
                values = getattr(self.noise, name)
                _series("noise." + name, values, len(grid))
                if any(value < 0 for value in values):
                    raise ParamsError(f"noise.{name} must not be negative")

    def pump_gain(self, trim, vctrl):
        """Charge gain of a pump trim at vctrl, straight between the measured points and held past the ends."""
        x, y = self.pump_charge_vctrl, self.pump_charge_gain[trim]
        if y is None:
            raise ParamsError(f"the pump's charge gain was not measured at trim {trim}")
        if vctrl <= x[0]:
            return y[0]
        if vctrl >= x[-1]:
            return y[-1]
        index = bisect.bisect_right(x, vctrl) - 1
        return y[index] + (y[index + 1] - y[index]) * (vctrl - x[index]) / (x[index + 1] - x[index])

    def holds(self, name):
        """Whether the set holds a measured value of name."""
        return self.__dict__.get(name) is not None

    def to_dict(self):
        return {item.name: _plain(self.__dict__[item.name]) for item in fields(self)}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParamsError("parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in OPTIONAL}
        missing = required - set(data)
        unknown = set(data) - names
        if missing:
            raise ParamsError(f"missing parameters: {', '.join(sorted(missing))}")
        if unknown:
            raise ParamsError(f"unknown parameters: {', '.join(sorted(unknown))}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParamsError(str(error)) from error

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: {error}") from error
        return cls.from_dict(data)


def _measured(name):
    def read(params):
        value = params.__dict__[name]
        if value is None:
            raise ParamsError(f"{name} was not measured for this set ({params.run})")
        return value

    def write(params, value):
        params.__dict__[name] = value

    return property(read, write)


for _name in COMPARISONS:
    setattr(Params, _name, _measured(_name))


def _plain(value):
    if is_dataclass(value):
        return asdict(value)
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, got {value!r}")


def _positive(name, value):
    _finite(name, value)
    if value <= 0:
        raise ParamsError(f"{name} must be positive, got {value!r}")


def _series(name, values, length, minimum=1, positive=False):
    if not isinstance(values, (list, tuple)):
        raise ParamsError(f"{name} must be a list")
    if length is not None and len(values) != length:
        raise ParamsError(f"{name} must hold {length} values, got {len(values)}")
    if len(values) < minimum:
        raise ParamsError(f"{name} must hold at least {minimum} values")
    for value in values:
        (_positive if positive else _finite)(name, value)


def nominal():
    """Planned values of the architecture, for tests only.

    Nothing here is measured: the bands are straight lines of 64 MHz/V on
    37.5 MHz steps, the DTC is an ideal 1 ps LSB and the noise densities are
    round figures of the right order. The pump's charge gain equals its DC
    current at every control voltage, and the hold path settles a preset on
    C1 and C2 to 2% in about 0.3 us."""

    vctrl = [0.40, 0.85, 1.30]
    bands = []
    for band in range(BANDS):
        centre = 1.7288e9 + 37.5e6 * band
        bands.append(TuningCurve(vctrl=list(vctrl),
                                 frequency=[centre + 64e6 * (v - 0.85) for v in vctrl]))

    grid = [10.0 ** (3 + 0.25 * step) for step in range(21)]
    tank = [-127.0 - 20.0 * math.log10(f / 1e6) for f in grid]
    varactor = [-131.0 - 20.0 * math.log10(f / 1e6) for f in grid]
    tail = [-135.0 - 20.0 * math.log10(f / 1e6) + 10.0 * math.log10(1.0 + 1e5 / f) for f in grid]
    noise = NoiseDensities(
        frequency=grid,
        vco_phase_noise=[10.0 * math.log10(sum(10.0 ** (part[k] / 10.0) for part in (tank, varactor, tail)))
                         for k in range(len(grid))],
        pump_current=[4e-23 * (1.0 + 1e5 / f) for f in grid],
        ref_buffer_jitter=[5e-35 for _ in grid],
        divider_jitter=[2e-34 for _ in grid],
        dtc_jitter=[2e-34 for _ in grid],
        vco_tank=tank,
        vco_varactor=varactor,
        vco_tail=tail,
        pump_always_on=[1e-27 for _ in grid],
        pump_pulsed_white=[4e-23 for _ in grid],
        pump_pulsed_flicker=[4e-23 * 1e5 / f for f in grid],
        filter_current=[4 * 1.380649e-23 * 300.0 / 4.9e3 / (1.0 + (2.4e5 / f) ** 2) for f in grid],
    )

    return Params(
        corner="nominal",
        run="architecture plan, not measured",
        fref=100e6,
        vdd=1.8,
        bands=bands,
        amplitude=[0.55, 0.70, 0.85, 1.00],
        amp_high_threshold=0.90,
        amp_low_threshold=0.60,
        pump_up=[240e-6, 320e-6, 400e-6, 480e-6],
        pump_down=[240e-6, 320e-6, 400e-6, 480e-6],
        pump_charge_vctrl=[0.40, 0.625, 0.85, 1.075, 1.30],
        pump_charge_gain=[[current] * 5 for current in (240e-6, 320e-6, 400e-6, 480e-6)],
        static_error=10e-12,
        pfd_reset_delay=200e-12,
        pfd_window=1.0e-9,
        r1=4.9e3,
        c1=135e-12,
        c2=8.5e-12,
        hold_resistance=500.0,
        vlo=0.55,
        vmid=0.85,
        vhi=1.15,
        dtc_delay=[code * 1e-12 for code in range(DTC_CODES)],
        divider_delay=550e-12,
        ref_buffer_delay=100e-12,
        sign_flop_threshold=[10e-12 + (trim - 128) * 0.5e-12 for trim in range(FLOP_TRIMS)],
        noise=noise,
    )
