"""Frequency, amplitude and phase noise of the oscillator from its block runs.

The tank is the coil's pi-model, the wire loads, the bank and the buffer, each a
differential admittance Y(w). The core is its describing function Y_core(A), the
fundamental current over the fundamental voltage for a sine of amplitude A across
LP and LN. In steady state

    Re(Y_tank(w)) + G_core(A) = 0    and    Im(Y_tank(w)) + w C_core(A) = 0

less the reactive power of the core's harmonic currents in the tank (Groszkowski),
and the phase noise follows Leeson with the loaded Q of the tank and a noise
factor from the core's differential noise current at its operating point.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


# coil

def coil_admittance(omega, inductance, series_resistance, feed_capacitance, shunt_capacitance):
    """Differential admittance of the pi-model: L in series with Rs, Cf across, a shunt to
    ground at each end (in series across the tank)."""
    branch = 1 / (series_resistance + 1j * omega * inductance)
    return branch + 1j * omega * (feed_capacitance + shunt_capacitance / 2)


# block tables

class AdmittanceTable:
    """A block's differential admittance over frequency, from an AC run."""

    def __init__(self, frequency, admittance, name):
        frequency = np.asarray(frequency, dtype=float)
        admittance = np.asarray(admittance, dtype=complex)
        if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
            raise ValueError(f"{name}: frequency must rise over at least 3 points")
        if not np.all(np.isfinite(admittance)):
            raise ValueError(f"{name}: an admittance is not finite")
        self.frequency = frequency
        self.admittance = admittance
        self.name = name

    def __call__(self, omega):
        frequency = omega / (2 * math.pi)
        if frequency < self.frequency[0] or frequency > self.frequency[-1]:
            raise ValueError(f"{self.name}: {frequency / 1e9:.4f} GHz is outside the AC sweep")
        real = np.interp(frequency, self.frequency, self.admittance.real)
        imag = np.interp(frequency, self.frequency, self.admittance.imag)
        return complex(real, imag)

    def capacitance(self, omega):
        return self(omega).imag / omega


class Tank:
    """Everything across LP and LN except the core."""

    def __init__(self, coil, wire_capacitance, blocks):
        self.coil = coil
        self.wire_capacitance = wire_capacitance
        self.blocks = blocks

    def __call__(self, omega):
        total = coil_admittance(omega, **self.coil) + 1j * omega * self.wire_capacitance
        for block in self.blocks:
            total += block(omega)
        return total


# describing function

def phasors(time, signal, frequency, periods, harmonics=(1,)):
    """Complex amplitudes of the given harmonics over the last whole periods of a record
    on a uniform time grid."""
    time = np.asarray(time, dtype=float)
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"the record holds less than {periods} periods")
    keep = time >= time[-1] - span * (1 + 1e-9)
    time, signal = time[keep], np.asarray(signal, dtype=float)[keep]
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise ValueError("the record is not on a uniform time grid")
    time, signal = time[:-1], signal[:-1]
    return [2 * np.mean(signal * np.exp(-2j * math.pi * n * frequency * time)) for n in harmonics]


def fundamental(time, voltage, current, frequency, periods):
    """Fundamental current over fundamental voltage, and the voltage's amplitude.

    Both phasors share one reference, so the result does not depend on the drive's
    phase: its real part is in phase with the voltage, its imaginary part in quadrature.
    """
    voltage_phasor, = phasors(time, voltage, frequency, periods)
    current_phasor, = phasors(time, current, frequency, periods)
    if abs(voltage_phasor) == 0:
        raise ValueError("no voltage at the drive frequency")
    return current_phasor / voltage_phasor, abs(voltage_phasor)


class CoreFunction:
    """G_core(A) and C_core(A) from the drive's sweep of amplitude, and the magnitudes of
    the core's odd harmonic currents under a sine of amplitude A."""

    def __init__(self, amplitude, conductance, capacitance, harmonics=None):
        order = np.argsort(amplitude)
        self.amplitude = np.asarray(amplitude, dtype=float)[order]
        self.conductance = np.asarray(conductance, dtype=float)[order]
        self.capacitance = np.asarray(capacitance, dtype=float)[order]
        self.harmonics = {n: np.asarray(current, dtype=float)[order] for n, current in (harmonics or {}).items()}
        if self.amplitude.size < 3 or np.any(np.diff(self.amplitude) <= 0):
            raise ValueError("the core needs at least 3 distinct amplitudes")

    def at(self, amplitude):
        return (np.interp(amplitude, self.amplitude, self.conductance),
                np.interp(amplitude, self.amplitude, self.capacitance))

    def harmonic_currents(self, amplitude):
        return {n: np.interp(amplitude, self.amplitude, current) for n, current in self.harmonics.items()}


# steady state

def harmonic_susceptance(tank, core_capacitance, omega, n):
    """The tank's susceptance at the n-th harmonic, the blocks taken as their capacitance
    at the fundamental."""
    capacitance = core_capacitance + tank.wire_capacitance + sum(block.capacitance(omega) for block in tank.blocks)
    return coil_admittance(n * omega, **tank.coil).imag + n * omega * capacitance


def groszkowski(tank, core_capacitance, currents, amplitude, omega):
    """Susceptance that the fundamental must show so that the reactive power of the
    harmonics cancels: the core's harmonic currents drive the tank's mostly capacitive
    susceptance B_n, so V_n = I_n / B_n, and A^2 B_1 + sum V_n^2 B_n = 0."""
    total = 0.0
    for n, current in currents.items():
        susceptance = harmonic_susceptance(tank, core_capacitance, omega, n)
        total += current ** 2 / susceptance / amplitude ** 2
    return total


def resonance(tank, core_capacitance, omega_low, omega_high, currents=None, amplitude=None):
    """The frequency where Im(Y_tank(w)) + w C_core, with the harmonics' share, is zero,
    by bisection."""
    def susceptance(omega):
        value = tank(omega).imag + omega * core_capacitance
        if currents:
            value += groszkowski(tank, core_capacitance, currents, amplitude, omega)
        return value

    low, high = omega_low, omega_high
    if susceptance(low) >= 0 or susceptance(high) <= 0:
        raise ValueError("the susceptance does not cross zero between "
                         f"{low / 2e9 / math.pi:.3f} and {high / 2e9 / math.pi:.3f} GHz")
    for _ in range(80):
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def steady_state(tank, core, omega_low, omega_high, points=400):
    """Amplitude and angular frequency where the core's fundamental conductance
    cancels the tank's loss. Returns None if the core cannot start the tank."""
    amplitude = np.linspace(core.amplitude[0], core.amplitude[-1], points)
    net = []
    for value in amplitude:
        conductance, capacitance = core.at(value)
        omega = resonance(tank, capacitance, omega_low, omega_high, core.harmonic_currents(value), value)
        net.append(tank(omega).real + conductance)
    net = np.array(net)
    if net[0] >= 0:
        return None
    crossing = np.nonzero(net >= 0)[0]
    if crossing.size == 0:
        raise ValueError("the core still has gain at the largest driven amplitude")
    k = crossing[0]
    share = -net[k - 1] / (net[k] - net[k - 1])
    settled = amplitude[k - 1] + share * (amplitude[k] - amplitude[k - 1])
    omega = resonance(tank, core.at(settled)[1], omega_low, omega_high, core.harmonic_currents(settled), settled)
    return settled, omega


def loaded_q(tank, core_capacitance, omega):
    """Q = (w / 2G) dB/dw of the tank with the core's capacitance, without its gain."""
    step = omega * 1e-4
    rise = (tank(omega + step).imag - tank(omega - step).imag) / (2 * step) + core_capacitance
    return omega * rise / (2 * tank(omega).real)


# phase noise

def noise_factor(core_noise, tank_conductance, temperature):
    """F = 1 + S_i(core) / (4 k T G_tank), the core's noise current over the tank loss's."""
    return 1 + core_noise / (4 * BOLTZMANN * temperature * tank_conductance)


def flicker_corner(frequency, core_noise, white):
    """The highest frequency at which the core's noise current is twice its white level."""
    above = np.nonzero(np.asarray(core_noise) >= 2 * white)[0]
    if above.size == 0:
        return 0.0
    k = above[-1]
    if k + 1 >= len(frequency):
        raise ValueError("the core's noise never falls to its white level")
    low, high = math.log(core_noise[k]), math.log(core_noise[k + 1])
    share = (low - math.log(2 * white)) / (low - high)
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def leeson(offset, carrier, q, factor, signal_power, temperature, corner):
    """Leeson's phase noise in dBc/Hz."""
    offset = np.asarray(offset, dtype=float)
    white = 2 * factor * BOLTZMANN * temperature / signal_power
    return 10 * np.log10(white * (1 + (carrier / (2 * q * offset)) ** 2) * (1 + corner / offset))


class Oscillator:
    """The fitted model at one corner, range and coil."""

    def __init__(self, tank, core, omega_low, omega_high):
        self.tank = tank
        self.core = core
        state = steady_state(tank, core, omega_low, omega_high)
        if state is None:
            raise ValueError("the core's small-signal conductance does not cover the tank's loss")
        self.amplitude, self.omega = state
        self.frequency = self.omega / (2 * math.pi)
        self.core_conductance, self.core_capacitance = core.at(self.amplitude)
        self.tank_conductance = tank(self.omega).real
        self.q = loaded_q(tank, self.core_capacitance, self.omega)
        self.signal_power = self.amplitude ** 2 * self.tank_conductance / 2

    def phase_noise(self, offset, core_noise, temperature, corner):
        factor = noise_factor(core_noise, self.tank_conductance, temperature)
        return leeson(offset, self.frequency, self.q, factor, self.signal_power, temperature, corner)

