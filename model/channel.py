import numpy as np

NYQUIST_HZ = 625e6
ROUTE_MM = 5.0
DC_OHM_PER_MM = 7.0
INDUCTANCE_H_PER_MM = 0.4e-9
CAPACITANCE_F_PER_MM = 0.16e-12
LOSS_TANGENT = 0.01
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
STEP_S = 1e-12
RECORD_S = 32.768e-9


def series_impedance(frequency, skin_ohm_per_mm):
    """Ohm/mm: dc resistance, skin resistance with its equal internal reactance, and the loop inductance."""
    omega = 2 * np.pi * frequency
    skin = skin_ohm_per_mm * (1 + 1j) * np.sqrt(frequency / NYQUIST_HZ)
    return DC_OHM_PER_MM + skin + 1j * omega * INDUCTANCE_H_PER_MM


def shunt_admittance(frequency):
    omega = 2 * np.pi * frequency
    return omega * CAPACITANCE_F_PER_MM * (LOSS_TANGENT + 1j)


def line(frequency, length_mm, skin_ohm_per_mm):
    """ABCD matrix of the route, shape (frequencies, 2, 2)."""
    # the line's formulas divide by zero at dc, and 1 Hz is dc for this route
    frequency = np.maximum(frequency, 1.0)
    impedance = series_impedance(frequency, skin_ohm_per_mm)
    admittance = shunt_admittance(frequency)
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    chain = np.empty((len(frequency), 2, 2), dtype=complex)
    chain[:, 0, 0] = chain[:, 1, 1] = np.cosh(gamma * length_mm)
    chain[:, 0, 1] = characteristic * np.sinh(gamma * length_mm)
    chain[:, 1, 0] = np.sinh(gamma * length_mm) / characteristic
    return chain


def pad(frequency, capacitance_f):
    chain = np.zeros((len(frequency), 2, 2), dtype=complex)
    chain[:, 0, 0] = chain[:, 1, 1] = 1
    chain[:, 1, 0] = 2j * np.pi * frequency * capacitance_f
    return chain


def transfer(chain):
    """Load voltage over source open-circuit voltage, between the source and load resistances."""
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return LOAD_OHM / (a * LOAD_OHM + b + SOURCE_OHM * (c * LOAD_OHM + d))


def insertion_loss_db(length_mm, skin_ohm_per_mm, frequency=NYQUIST_HZ):
    """Loss of the trace alone in 50 ohm (S21 is twice the voltage transfer)."""
    through = 2 * transfer(line(np.array([frequency]), length_mm, skin_ohm_per_mm))
    return float(-20 * np.log10(np.abs(through[0])))


def solve(function, target, low, high, count=60):
    """Bisection for an increasing function."""
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def skin_term(loss_db):
    """Skin resistance per mm at 625 MHz that brings the 5 mm route to loss_db."""
    if insertion_loss_db(ROUTE_MM, 0.0) > loss_db:
        raise ValueError(f"the route's dc resistance alone loses more than {loss_db} dB")
    return solve(lambda skin: insertion_loss_db(ROUTE_MM, skin), loss_db, 0.0, 1e3)


def length_mm(loss_db, skin_ohm_per_mm):
    """Length of the same line that loses loss_db."""
    return solve(lambda length: insertion_loss_db(length, skin_ohm_per_mm), loss_db, 0.0, 10 * ROUTE_MM)


def bit_waveform(time, edge_s, delay_s, ui_s):
    """One 1-UI bit of unit height at the driver output, linear edges centred delay_s after each input crossing."""
    rise = np.clip((time - delay_s + edge_s / 2) / edge_s, 0, 1)
    fall = np.clip((time - delay_s - ui_s + edge_s / 2) / edge_s, 0, 1)
    return rise - fall


def through(frequency, length, skin_ohm_per_mm, pad_f):
    """Route with a pad at each end, between the driver and the termination, 1 at dc."""
    response = transfer(pad(frequency, pad_f) @ line(frequency, length, skin_ohm_per_mm) @ pad(frequency, pad_f))
    return response / np.abs(transfer(line(np.array([0.0]), length, skin_ohm_per_mm))[0])


def responses(frequency, loss_db, short_loss_db, pad_f, fext_db):
    """Victim, crosstalk and short-route transfers from the driver output.

    Far-end crosstalk is the derivative of the victim's through response, fext_db below the dc level
    at 625 MHz, with the sign of capacitive coupling.
    """
    skin = skin_term(loss_db)
    victim = through(frequency, ROUTE_MM, skin, pad_f)
    at_nyquist = np.abs(through(np.array([NYQUIST_HZ]), ROUTE_MM, skin, pad_f)[0])
    coupling = 10 ** (fext_db / 20) * 1j * frequency / NYQUIST_HZ * victim / at_nyquist
    return victim, coupling, through(frequency, length_mm(short_loss_db, skin), skin, pad_f)


def pulses(high_mv, loss_db, short_loss_db, pad_f, fext_db, edge_s, delay_s, ui_s, span_s):
    """Victim, crosstalk and short-route pulses in mV on a 1 ps grid from 0 to span_s, a steady one settling at high_mv."""
    count = int(round(RECORD_S / STEP_S))
    time = np.arange(count) * STEP_S
    source = np.fft.rfft(bit_waveform(time, edge_s, delay_s, ui_s))
    shapes = responses(np.fft.rfftfreq(count, STEP_S), loss_db, short_loss_db, pad_f, fext_db)
    keep = time <= span_s + STEP_S / 2
    return time[keep], [high_mv * np.fft.irfft(source * response, count)[keep] for response in shapes]
