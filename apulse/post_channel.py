import math

from . import channel, measure
from .blocks import post

CLOCK_START = 60e-9
CLOCK_STOP = 72.8e-9
BIT_PS = 800.0
BIT = 800e-12


@post("clk_rx")
def clock_receiver_figures(folder, values, ui_ps=BIT_PS):
    """Figures of the clock receiver fed a clock of two unit intervals of ui_ps; its energy is per bit of that rate."""
    if not (isinstance(ui_ps, (int, float)) and math.isfinite(ui_ps) and ui_ps > 0):
        raise channel.ChannelError(f"the unit interval must be a positive number of ps, not {ui_ps!r}")
    for name in ("clk_rx_charge", "clk_rx_supply"):
        if name not in values:
            raise channel.ChannelError(f"clk_rx printed no {name}")
    supply = values["clk_rx_supply"]
    table = measure.read_table(folder / "clk_rx_wave.txt")
    found = channel.clock_figures(table, supply, CLOCK_START, CLOCK_STOP)
    figures = {f"clk_rx_{name}": value for name, value in found.items()}
    figures["clk_rx_pj"] = -values["clk_rx_charge"] * supply / ((CLOCK_STOP - CLOCK_START) / (ui_ps / BIT_PS * BIT)) * 1e12
    return figures
