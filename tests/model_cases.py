import numpy as np

from model.parameters import Parameters

UI = 800.0
SPAN = 8000.0


def trapezoid(time, start, width, edge, height):
    """A pulse that ramps up over edge ps from start, holds, and ramps down to end width ps after start."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width + edge) / edge, 0, 1)
    return height * (rise - fall)


def clean(**changes):
    """A link whose answers are known: a 150 mV trapezoid (100 ps edges) whose eye centre is at 500 ps,
    quiet neighbours, tap steps of 200 ps, a linear 10 ps delay line and a 3 mV ladder whose codes
    15 and 16 sit at 73.5 and 76.5 mV."""
    time = np.arange(0.0, SPAN + 1, 1.0)
    victim = trapezoid(time, 50.0, UI + 100.0, 100.0, 150.0)
    fields = dict(
        pulse_time_ps=time,
        victim_mv=victim,
        first_mv=np.zeros_like(time),
        second_mv=np.zeros_like(time),
        short_mv=victim,
        pulse_low_mv=0.0,
        clock_pad_ps=100.0,
        latency_ps=1000.0,
        tap_step_ps=200.0,
        reset_step_ps=200.0,
        delay_ps=600.0 + 10.0 * np.arange(64),
        duty_ps=0.0,
        aperture_ps=0.0,
        ladder_low_mv=75.0 - 15.5 * 3.0,
        ladder_step_mv=3.0,
        lag=(0, 0, 1, 1),
    )
    fields.update(changes)
    return Parameters(**fields)
