import json
import math
import os

import numpy as np
import pytest

from fantail import model, modelbench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K = model.BOLTZMANN
ROUTES = {"route_lp_ff": 8.0, "route_ln_ff": 8.0, "route_mismatch_ff": 0.0, "route_side_ff": 8.0,
          "route_across_ff": 2.0, "route_tail_ff": 5.0}


# a core whose describing function is known: i = -g1 v + g3 v^3 in parallel with C
G1, G3, C_CORE = 3e-3, 2e-3, 300e-15


def cubic_conductance(amplitude):
    return -G1 + 0.75 * G3 * amplitude ** 2


def drive_record(amplitude, frequency, conductance, capacitance, side, phase=0.0, periods=12, points=200,
                 cubic=False):
    """A drive run: a fixed conductance, or the cubic core's describing function as a
    conductance that follows the amplitude (no harmonics), or the cubic core itself."""
    time = np.arange(periods * points + 1) / (points * frequency)
    omega = 2 * math.pi * frequency
    voltage = amplitude * np.sin(omega * time + phase)
    slope = amplitude * omega * np.cos(omega * time + phase)
    if cubic:
        current = -G1 * voltage + G3 * voltage ** 3
    else:
        current = (cubic_conductance(amplitude) if conductance is None else conductance) * voltage
    return time, voltage, current + (capacitance + side / 2) * slope


def test_fundamental_keeps_phase_and_quadrature_apart():
    frequency = 1e9
    for phase in (0.0, 0.7, math.pi / 2):
        time, voltage, current = drive_record(0.5, frequency, -2e-3, 250e-15, 0.0, phase=phase)
        admittance, swing = model.fundamental(time, voltage, current, frequency, 8)
        assert admittance.real == pytest.approx(-2e-3, rel=1e-3)
        assert admittance.imag / (2 * math.pi * frequency) == pytest.approx(250e-15, rel=1e-3)
        assert swing == pytest.approx(0.5, rel=1e-4)


def test_fundamental_and_third_harmonic_of_a_cubic_core():
    time, voltage, current = drive_record(0.8, 1e9, None, C_CORE, 0.0, cubic=True)
    admittance, _ = model.fundamental(time, voltage, current, 1e9, 8)
    assert admittance.real == pytest.approx(cubic_conductance(0.8), rel=1e-3)
    third, fifth = model.phasors(time, current, 1e9, 8, (3, 5))
    assert abs(third) == pytest.approx(G3 * 0.8 ** 3 / 4, rel=1e-3)
    assert abs(fifth) < 1e-6 * abs(third)


def test_harmonics_pull_the_frequency_down():
    # lossless LC: a third-harmonic voltage of 5 % lowers the frequency by
    # (1/2)(3 - 1/3)(0.05)^2 = 0.333 %, to first order
    inductance, capacitance = 38e-9, 0.6e-12
    coil = {"inductance": inductance, "series_resistance": 0, "feed_capacitance": 0, "shunt_capacitance": 0}
    tank = model.Tank(coil, 0.0, [])
    omega0 = 1 / math.sqrt(inductance * capacitance)
    amplitude = 0.8
    third = 0.05 * amplitude * 3 * omega0 * capacitance * (1 - 1 / 9)
    omega = model.resonance(tank, capacitance, 0.5 * omega0, 1.5 * omega0, {3: third}, amplitude)
    assert (omega - omega0) / omega0 == pytest.approx(-0.5 * (3 - 1 / 3) * 0.05 ** 2, rel=0.03)
    assert model.resonance(tank, capacitance, 0.5 * omega0, 1.5 * omega0) == pytest.approx(omega0, rel=1e-9)


def test_fundamental_needs_enough_periods():
    time, voltage, current = drive_record(0.5, 1e9, -1e-3, 1e-13, 0.0, periods=4)
    with pytest.raises(ValueError):
        model.fundamental(time, voltage, current, 1e9, 8)


def known_rlc(coil_nh, capacitance):
    """Frequency and amplitude of the cubic core on the coil and a fixed capacitance."""
    coil = modelbench.read_coil(ROOT, coil_nh)
    side, across, _ = modelbench.read_wires(ROUTES)
    inductance, series = coil["inductance"], coil["series_resistance"]
    total = capacitance + coil["feed_capacitance"] + coil["shunt_capacitance"] / 2 + across
    omega = math.sqrt(1 / (inductance * total) - (series / inductance) ** 2)
    loss = series / (series ** 2 + (omega * inductance) ** 2)
    amplitude = math.sqrt(4 * (G1 - loss) / (3 * G3))
    return omega / (2 * math.pi), amplitude, loss, total


def write_run(folder, coil_nh, drive, side, corrupt=None):
    frequency = np.linspace(0.6e9, 1.8e9, 241)
    with open(folder / "diff-0", "w") as handle:
        for f in frequency:
            handle.write(f" {f:.10e} 0 0 {f:.10e} 0 0\n")
    for index, amplitude in enumerate(modelbench.AMPLITUDES):
        time, voltage, current = drive_record(amplitude, drive, None, C_CORE, side, periods=20)
        with open(folder / f"drive-{index}", "w") as handle:
            for t, v, i in zip(time, voltage, current):
                handle.write(f" {t:.12e} {v:.12e} {t:.12e} {i:.12e}\n")
    noise_frequency = np.logspace(3, math.log10(3e9), 130)
    with open(folder / "impedance", "w") as handle:
        for f in noise_frequency:
            handle.write(f" {f:.10e} 1000 0\n")
    with open(folder / "noise", "w") as handle:
        for f in noise_frequency:
            handle.write(f" {f:.10e} {1000 * math.sqrt(1e-23):.10e}\n")
    with open(folder / "model.json", "w") as handle:
        json.dump({"drive_hz": drive, "side_f": side, "range_sel": 0, "coil_nh": coil_nh, "temp_c": 27,
                   **ROUTES}, handle)
    if corrupt:
        corrupt(folder)


def test_model_on_a_known_rlc(tmp_path):
    frequency, amplitude, loss, total = known_rlc(38, C_CORE)
    write_run(tmp_path, 38, 1e9, 200e-15)
    result = modelbench.fit(str(tmp_path), ROOT, 0, 38, 27)
    oscillator = result["oscillator"]
    assert oscillator.frequency == pytest.approx(frequency, rel=1e-4)
    assert oscillator.amplitude == pytest.approx(amplitude, rel=5e-3)
    assert oscillator.tank_conductance == pytest.approx(loss, rel=1e-3)
    assert dict(modelbench.figures(result, frequency, amplitude, amplitude)).items() >= ROUTES.items()

    # white noise current of 1e-23 A^2/Hz against the tank's loss, Leeson at 1 MHz
    factor = 1 + 1e-23 / (4 * K * 300.15 * loss)
    power = amplitude ** 2 * loss / 2
    expected = 10 * math.log10(2 * factor * K * 300.15 / power * (1 + (frequency / (2 * oscillator.q * 1e6)) ** 2))
    assert result["noise_factor"] == pytest.approx(factor, rel=1e-3)
    assert result["flicker_corner"] == 0
    assert result["pn_1mhz"] == pytest.approx(expected, abs=0.05)


def test_loaded_q_of_a_parallel_tank():
    conductance, capacitance, inductance = 1e-3, 1e-12, 25e-9
    tank = model.Tank({"inductance": 1e3, "series_resistance": 0, "feed_capacitance": 0, "shunt_capacitance": 0},
                      0.0, [lambda omega: conductance + 1 / (1j * omega * inductance)])
    omega = 1 / math.sqrt(inductance * capacitance)
    q = model.loaded_q(tank, capacitance, omega)
    assert q == pytest.approx(omega * capacitance / conductance, rel=1e-3)


def test_leeson_figures():
    # 2 F k T / P = 4 k 300 / 1e-4, and (f0 / 2 Q df)^2 = 1e4 at 1 MHz
    value = model.leeson(1e6, 1e9, 5, 2.0, 1e-4, 300.0, 0.0)
    assert value == pytest.approx(10 * math.log10(4 * K * 300 / 1e-4 * 10001), abs=1e-6)
    assert model.leeson(1e6, 1e9, 5, 4.0, 1e-4, 300.0, 0.0) == pytest.approx(value + 3.0103, abs=1e-3)
    assert model.leeson(1e6, 1e9, 5, 2.0, 1e-4, 300.0, 1e6) == pytest.approx(value + 3.0103, abs=1e-3)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 9, 121)
    spectrum = 1e-23 * (1 + 2e6 / frequency)
    assert model.flicker_corner(frequency, spectrum, 1e-23) == pytest.approx(2e6, rel=0.02)


def test_no_start_is_an_error(tmp_path):
    weak = model.CoreFunction([0.1, 0.5, 1.0], [-0.1e-3, 0.0, 0.1e-3], [3e-13] * 3)
    tank = model.Tank(modelbench.read_coil(ROOT, 38), 0.0, [])
    with pytest.raises(ValueError):
        model.Oscillator(tank, weak, 2 * math.pi * 0.6e9, 2 * math.pi * 1.8e9)


def test_a_missing_drive_run_fails(tmp_path):
    write_run(tmp_path, 38, 1e9, 0.0, corrupt=lambda folder: os.remove(folder / "drive-3"))
    with pytest.raises(modelbench.BenchError):
        modelbench.fit(str(tmp_path), ROOT, 0, 38, 27)


def test_a_garbled_block_run_fails(tmp_path):
    def garble(folder):
        lines = (folder / "diff-0").read_text().splitlines()
        lines[5] = lines[5].replace("0 0", "nan x")
        (folder / "diff-0").write_text("\n".join(lines) + "\n")
    write_run(tmp_path, 38, 1e9, 0.0, corrupt=garble)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit(str(tmp_path), ROOT, 0, 38, 27)


def test_a_short_noise_run_fails(tmp_path):
    def cut(folder):
        lines = (folder / "noise").read_text().splitlines()
        (folder / "noise").write_text("\n".join(lines[:60]) + "\n 1e5 oops\n")
    write_run(tmp_path, 38, 1e9, 0.0, corrupt=cut)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit(str(tmp_path), ROOT, 0, 38, 27)

