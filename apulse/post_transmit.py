import math
from pathlib import Path

import numpy as np

from . import measure
from .blocks import post

UNIT_INTERVAL = 0.8e-9
WORD_PERIOD = 8 * UNIT_INTERVAL
FIRST_SLOT = 5.6e-9
WORD_SAMPLE = 4.8e-9
INPUTS = [f"v(d{k})" for k in range(8)]


def launch_delay(times, first=FIRST_SLOT, interval=UNIT_INTERVAL):
    """Delay of edges after the slot grid first + k * interval, as a circular mean, in 0 to interval."""
    if len(times) == 0:
        raise ValueError("the pad never crosses its threshold")
    angle = 2 * math.pi * (np.asarray(times) - first) / interval
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean % (2 * math.pi)) * interval / (2 * math.pi)


def sample(time, volts, moments, level):
    return (np.interp(moments, time, volts) > level).astype(int)


def sent_bits(time, inputs, words, level):
    """Bit 8n + k is d(k) in the middle of the time that word n is held."""
    moments = WORD_SAMPLE + WORD_PERIOD * np.arange(words)
    return np.stack([sample(time, volts, moments, level) for volts in inputs], axis=1).reshape(-1)


def pad_bits(time, pad, count, delay, level):
    moments = FIRST_SLOT + delay + (np.arange(count) + 0.5) * UNIT_INTERVAL
    return sample(time, pad, moments, level), np.interp(moments, time, pad)


def check_serialiser(columns):
    """Errors, bit count, launch delay and eye opening at the pad, rising against falling edges, and the clock against the data."""
    time, pad, clock = columns["time"], columns["v(pad)"], columns["v(clock_pad)"]
    inputs = [columns[name] for name in INPUTS]
    settled = time >= FIRST_SLOT
    if not np.any(settled):
        raise ValueError("the run ends before the first bit leaves")
    level = 0.5 * (pad[settled].max() + pad[settled].min())
    input_level = 0.5 * max(volts.max() for volts in inputs)
    delay = launch_delay(measure.crossings(time[settled], pad[settled], level, "both"))
    words = int((time[-1] - FIRST_SLOT - delay) // WORD_PERIOD)
    if words < 1:
        raise ValueError("the run holds no whole word at the pad")
    sent = sent_bits(time, inputs, words, input_level)
    if sent.min() == sent.max():
        raise ValueError("the inputs never change, so the check would prove nothing")
    received, volts = pad_bits(time, pad, len(sent), delay, level)
    eye = volts[sent == 1].min() - volts[sent == 0].max() if 0 < sent.sum() < len(sent) else 0.0
    data_rise = launch_delay(measure.crossings(time[settled], pad[settled], level, "rise"))
    data_fall = launch_delay(measure.crossings(time[settled], pad[settled], level, "fall"))
    clock_level = 0.5 * (clock[settled].max() + clock[settled].min())
    clock_edges = [measure.crossings(time[settled], clock[settled], clock_level, direction)
                   for direction in ("rise", "fall")]
    clock_rise = launch_delay(clock_edges[0], interval=2 * UNIT_INTERVAL)
    clock_fall = launch_delay(clock_edges[1], first=FIRST_SLOT + UNIT_INTERVAL, interval=2 * UNIT_INTERVAL)
    return {"tx_ser8_errors": int(np.sum(sent != received)), "tx_ser8_bits": len(sent),
            "tx_ser8_delay_ps": delay * 1e12, "tx_ser8_eye_mv": eye * 1e3,
            "tx_ser8_dcd_ps": wrap(data_fall - data_rise) * 1e12,
            "tx_clock_duty_ps": wrap(clock_fall - clock_rise) * 1e12,
            "tx_clock_skew_ps": wrap(0.5 * (clock_rise + clock_fall) - delay) * 1e12}


def wrap(interval):
    """An offset folded into one unit interval either side of zero."""
    return (interval + UNIT_INTERVAL) % (2 * UNIT_INTERVAL) - UNIT_INTERVAL


@post("tx_ser8")
def tx_ser8_figures(folder, values):
    figures = check_serialiser(measure.read_table(Path(folder) / "tx_ser8.data"))
    for name in ("tx_data_pj", "tx_clock_pj"):
        if name not in values:
            raise ValueError(f"tx_ser8 printed no {name}")
        figures[name] = values[name]
    return figures


@post("tx_driver")
def tx_driver_figures(folder, values):
    """Keeps the driver's figures and drops the intermediate measurements that ngspice also prints."""
    names = ("drv_high_ohm", "drv_low_ohm", "drv_ratio_high", "drv_ratio_low", "drv_rise_ps", "drv_fall_ps",
             "drv_delay_ps", "drv_dcd_ps", "drv_swing_mv")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"tx_driver printed no {', '.join(missing)}")
    return {name: values[name] for name in names}
