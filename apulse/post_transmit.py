import math
from pathlib import Path

import numpy as np

from .blocks import post

UNIT_INTERVAL = 0.8e-9
WORD_PERIOD = 8 * UNIT_INTERVAL
FIRST_SLOT = 5.6e-9
WORD_SAMPLE = 4.8e-9
INPUTS = [f"v(d{k})" for k in range(8)]


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} has no data rows")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric") from None
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} columns, not {len(header)}")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path} has a non-finite value or time running backwards")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def crossings(time, volts, level, direction=0):
    """Interpolated times at which volts crosses level; direction 1 rising only, -1 falling only."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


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
    delay = launch_delay(crossings(time[settled], pad[settled], level))
    words = int((time[-1] - FIRST_SLOT - delay) // WORD_PERIOD)
    if words < 1:
        raise ValueError("the run holds no whole word at the pad")
    sent = sent_bits(time, inputs, words, input_level)
    if sent.min() == sent.max():
        raise ValueError("the inputs never change, so the check would prove nothing")
    received, volts = pad_bits(time, pad, len(sent), delay, level)
    eye = volts[sent == 1].min() - volts[sent == 0].max() if 0 < sent.sum() < len(sent) else 0.0
    data_rise = launch_delay(crossings(time[settled], pad[settled], level, 1))
    data_fall = launch_delay(crossings(time[settled], pad[settled], level, -1))
    clock_level = 0.5 * (clock[settled].max() + clock[settled].min())
    clock_edges = [crossings(time[settled], clock[settled], clock_level, direction) for direction in (1, -1)]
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
    figures = check_serialiser(read_columns(Path(folder) / "tx_ser8.data", ["v(pad)", "v(clock_pad)", *INPUTS]))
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
