import dataclasses
import math

import numpy as np

from . import channel

CODES = 64
TAPS = 8
BANDS = 4
LADDER_CODES = 32
PULSES = ("victim", "first", "second", "short")
FIGURES = {
    "pulse_low_mv": "pulse_low_mv",
    "clock_pad_ps": "clock_pad_ps",
    "latency_ps": "path_latency_ps",
    "tap_step_ps": "ring_step_ps",
    "reset_step_ps": "ring_reset_step_ps",
    "duty_ps": "clk_rx_duty_ps",
    "aperture_ps": "slicer_aperture_ps",
    "ladder_low_mv": "ladder_low_mv",
    "ladder_high_mv": "ladder_high_mv",
}
LAGS = tuple(f"ring_lag_b{band}" for band in range(BANDS))
SETTLED = 0.01

# design values of the nominal set
NOMINAL_HIGH_MV = 150.0
NOMINAL_LOSS_DB = 3.0
NOMINAL_SHORT_LOSS_DB = 1.0
NOMINAL_PAD_F = 150e-15
NOMINAL_FEXT_DB = -26.0
NOMINAL_EDGE_PS = 60.0
NOMINAL_DRIVER_PS = 60.0
NOMINAL_SPAN_PS = 16000.0
NOMINAL_CODE_PS = 16.0
NOMINAL_LINE_PS = 1000.0
NOMINAL_LATENCY_PS = 1000.0
NOMINAL_STEP_PS = 200.0
NOMINAL_LADDER_MV = 3.0
NOMINAL_HALVES_PS = (1060.0, 940.0, 830.0, 740.0)


class ParameterError(ValueError):
    pass


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return number


def _array(name, values, length=None):
    array = np.array(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ParameterError(f"{name} must be a list of at least two numbers")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise ParameterError(f"{name} has {array.size} values where {length} are needed")
    array.setflags(write=False)
    return array


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's link, in ps and mV; pulses on a uniform grid whose zero is the victim driver's input crossing."""

    pulse_time_ps: np.ndarray
    victim_mv: np.ndarray
    first_mv: np.ndarray
    second_mv: np.ndarray
    short_mv: np.ndarray
    pulse_low_mv: float
    clock_pad_ps: float
    latency_ps: float
    tap_step_ps: float
    reset_step_ps: float
    delay_ps: np.ndarray
    duty_ps: float
    aperture_ps: float
    ladder_low_mv: float
    ladder_step_mv: float
    lag: tuple
    ui_ps: float = 800.0
    clock_jitter_ps: float = 2.0
    tx_jitter_ps: float = 1.0
    noise_mv: float = 1.0
    drift_ps: float | None = None
    pair_latency_ps: np.ndarray | None = None
    source: str = "bench"

    def __post_init__(self):
        time = _array("pulse_time_ps", self.pulse_time_ps)
        steps = np.diff(time)
        if steps[0] <= 0 or np.max(np.abs(steps - steps[0])) > 1e-6 * steps[0]:
            raise ParameterError("pulse_time_ps is not a uniform rising grid")
        if time[0] > 0 or time[-1] < 2 * self.ui_ps:
            raise ParameterError(f"the pulses must start by 0 and run at least two UI, not {time[0]:.0f} to {time[-1]:.0f} ps")
        object.__setattr__(self, "pulse_time_ps", time)
        for name in PULSES:
            object.__setattr__(self, f"{name}_mv", _array(f"{name}_mv", getattr(self, f"{name}_mv"), time.size))
        for name in ("victim", "short"):
            pulse = getattr(self, f"{name}_mv")
            peak = pulse.max()
            if peak <= 0:
                raise ParameterError(f"the {name} pulse never rises")
            if abs(pulse[-1]) > SETTLED * peak:
                raise ParameterError(f"the {name} pulse ends at {pulse[-1]:.3g} mV, not settled; the record is too short")
        for name in ("pulse_low_mv", "clock_pad_ps", "latency_ps", "tap_step_ps", "reset_step_ps", "duty_ps", "aperture_ps",
                     "ladder_low_mv", "ladder_step_mv", "ui_ps", "clock_jitter_ps", "tx_jitter_ps", "noise_mv"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        for name in ("tap_step_ps", "reset_step_ps", "ladder_step_mv", "ui_ps"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("clock_jitter_ps", "tx_jitter_ps", "noise_mv"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, not {getattr(self, name)}")
        object.__setattr__(self, "delay_ps", _array("delay_ps", self.delay_ps, CODES))
        if self.drift_ps is not None:
            object.__setattr__(self, "drift_ps", _number("drift_ps", self.drift_ps))
        if self.pair_latency_ps is not None:
            pairs = np.array(self.pair_latency_ps, dtype=float)
            if pairs.shape != (2, TAPS) or not np.all(np.isfinite(pairs)):
                raise ParameterError(f"pair_latency_ps needs finite even and odd latencies of {TAPS} pairs")
            pairs.setflags(write=False)
            object.__setattr__(self, "pair_latency_ps", pairs)
        lag = tuple(self.lag)
        if len(lag) != BANDS or any(flag not in (0, 1) for flag in lag):
            raise ParameterError(f"lag needs one flag of 0 or 1 for each of {BANDS} bands, not {self.lag!r}")
        object.__setattr__(self, "lag", tuple(int(flag) for flag in lag))

    @property
    def period_ps(self):
        return 2 * self.ui_ps

    @property
    def jitter_ps(self):
        """Random jitter between the sampling instant and the data, rms; both sources are taken as independent."""
        return math.hypot(self.clock_jitter_ps, self.tx_jitter_ps)

    def tap_ps(self, tap):
        """Tap time after the rising reset, with the falling reset duty_ps late of half a period."""
        if tap not in range(TAPS):
            raise ParameterError(f"tap must be 0 to {TAPS - 1}, not {tap!r}")
        if tap <= 3:
            return tap * self.tap_step_ps
        return 3 * self.tap_step_ps + self.reset_step_ps + self.duty_ps + (tap - 4) * self.tap_step_ps

    def pair_ps(self, pair):
        """Even and odd instants of a pair after the pad's rising crossing at code 0, with the even instants
        unwrapped from pair 0 upward so that each pair step moves the edge forward, and the odd one the next
        odd edge after the even one. Measured pairs replace the ring's mean step where the run gives them."""
        if pair not in range(TAPS):
            raise ParameterError(f"pair must be 0 to {TAPS - 1}, not {pair!r}")
        if self.pair_latency_ps is None:
            odd_tap = (pair + 4) % TAPS
            odd_period = self.period_ps if odd_tap < pair else 0.0
            return self.latency_ps + self.tap_ps(pair), self.latency_ps + self.tap_ps(odd_tap) + odd_period
        even, odd = self.pair_latency_ps
        instant = even[0]
        for step in range(1, pair + 1):
            instant += (even[step] - even[step - 1]) % self.period_ps
        return instant, instant + (odd[pair] - even[pair]) % self.period_ps

    def reference_mv(self, code):
        """Slicer reference of a ladder code above the pad's steady-zero level, the zero of the pulses."""
        if code not in range(LADDER_CODES):
            raise ParameterError(f"reference code must be 0 to {LADDER_CODES - 1}, not {code!r}")
        return self.ladder_low_mv - self.pulse_low_mv + code * self.ladder_step_mv

    def assumptions(self):
        return (f"random jitter {self.clock_jitter_ps:g} ps rms clock path and {self.tx_jitter_ps:g} ps rms transmitter "
                f"({self.jitter_ps:.2f} ps rms together), noise {self.noise_mv:g} mV rms at the slicer input")

    @classmethod
    def from_bench(cls, figures, pulses, delay_rise_ps, source="bench"):
        """Parameters from one corner's block figures, the pulse deck's arrays (seconds and volts) and the delay curve."""
        wanted = list(FIGURES.values()) + list(LAGS)
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise ParameterError(f"the block figures lack {', '.join(missing)}")
        values = {field: _number(name, figures[name]) for field, name in FIGURES.items()}
        lag = []
        for name in LAGS:
            flag = _number(name, figures[name])
            if flag not in (0.0, 1.0):
                raise ParameterError(f"{name} must be 0 or 1, not {flag:g}")
            lag.append(int(flag))
        drift = figures.get("clock_drift_ps")
        names = [[f"path_latency_{half}_p{pair}_ps" for pair in range(TAPS)] for half in ("even", "odd")]
        found = [name for row in names for name in row if name in figures]
        if found and len(found) != 2 * TAPS:
            raise ParameterError(f"the block figures give {len(found)} of the {2 * TAPS} pair latencies")
        pairs = [[_number(name, figures[name]) for name in row] for row in names] if found else None

        absent = [name for name in ("time",) + PULSES if name not in pulses]
        if absent:
            raise ParameterError(f"the pulse arrays lack {', '.join(absent)}")
        time = _array("pulse time", pulses["time"])
        # ngspice writes seconds and volts, so a step over a microsecond means other units came in
        if not 0 < time[1] - time[0] < 1e-6:
            raise ParameterError(f"pulse time must be in seconds, its step is {time[1] - time[0]!r}")
        shapes = {name: _array(f"{name} pulse", pulses[name], time.size) for name in PULSES}
        peak = shapes["victim"].max()
        if not 1e-3 < peak < 1.0:
            raise ParameterError(f"the victim pulse must be in volts, its peak is {peak!r}")

        high = values.pop("ladder_high_mv")
        return cls(
            pulse_time_ps=time * 1e12,
            victim_mv=shapes["victim"] * 1e3,
            first_mv=shapes["first"] * 1e3,
            second_mv=shapes["second"] * 1e3,
            short_mv=shapes["short"] * 1e3,
            delay_ps=_array("delay_rise_ps", delay_rise_ps, CODES),
            ladder_step_mv=(high - values["ladder_low_mv"]) / (LADDER_CODES - 1),
            lag=tuple(lag),
            drift_ps=None if drift is None else _number("clock_drift_ps", drift),
            pair_latency_ps=pairs,
            source=source,
            **values,
        )

    @classmethod
    def nominal(cls):
        """Design values, with no process corner, for the logic bench."""
        ui_ps = 800.0
        time, (victim, crosstalk, short) = channel.pulses(
            NOMINAL_HIGH_MV, NOMINAL_LOSS_DB, NOMINAL_SHORT_LOSS_DB, NOMINAL_PAD_F, NOMINAL_FEXT_DB,
            NOMINAL_EDGE_PS * 1e-12, NOMINAL_DRIVER_PS * 1e-12, ui_ps * 1e-12, NOMINAL_SPAN_PS * 1e-12)
        time = time * 1e12
        middle = NOMINAL_HIGH_MV / 2
        return cls(
            pulse_time_ps=time,
            victim_mv=victim,
            first_mv=crosstalk,
            second_mv=crosstalk,
            short_mv=short,
            pulse_low_mv=0.0,
            clock_pad_ps=clock_pad_ps(time, victim, ui_ps),
            latency_ps=NOMINAL_LATENCY_PS,
            tap_step_ps=NOMINAL_STEP_PS,
            reset_step_ps=ui_ps - 3 * NOMINAL_STEP_PS,
            delay_ps=NOMINAL_LINE_PS + NOMINAL_CODE_PS * np.arange(CODES),
            duty_ps=0.0,
            aperture_ps=0.0,
            ladder_low_mv=middle - (LADDER_CODES - 1) / 2 * NOMINAL_LADDER_MV,
            ladder_step_mv=NOMINAL_LADDER_MV,
            lag=tuple(int(half < ui_ps) for half in NOMINAL_HALVES_PS),
            ui_ps=ui_ps,
            source="nominal",
        )


def clock_pad_ps(time_ps, victim_mv, ui_ps):
    """Rising crossing of its mean by a forwarded clock sent through the victim's route, driver input edge at 0.

    The clock is high for the UI after each even UI boundary, so its pad wave is the victim pulse
    repeated every two UI.
    """
    span = int(np.ceil(time_ps[-1] / (2 * ui_ps))) + 1
    window = np.arange(0.0, 2 * ui_ps, 0.25)
    pad = sum(np.interp(window + 2 * ui_ps * n, time_ps, victim_mv, left=0, right=0) for n in range(span + 1))
    level = pad.mean()
    above = pad >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size != 1:
        raise ParameterError(f"the clock's pad wave crosses its mean upward {rising.size} times a period")
    index = rising[0]
    fraction = (level - pad[index]) / (pad[index + 1] - pad[index])
    return float(window[index] + fraction * (window[1] - window[0]))
