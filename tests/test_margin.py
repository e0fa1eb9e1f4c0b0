import numpy as np
import pytest

from fantail.margin import read_admittances, tank_margin

L = 38e-9
RS = 45.0
C = 0.644e-12
G_CORE = 2.0e-3


def tank(frequency, core_conductance=-G_CORE, capacitance=C):
    omega = 2 * np.pi * frequency
    coil = 1 / (RS + 1j * omega * L)
    core = core_conductance + 1j * omega * capacitance
    return core + coil, coil


def write(path, frequency, total, coil):
    z_total, z_coil = 1 / total, 1 / coil
    with open(path, "w") as handle:
        for f, zt, zc in zip(frequency, z_total, z_coil):
            handle.write(f" {f:.8e} {zt.real:.8e} {zt.imag:.8e} {f:.8e} {zc.real:.8e} {zc.imag:.8e}\n")


def expected():
    omega = np.sqrt(1 / (L * C) - (RS / L) ** 2)
    coil_conductance = RS / (RS**2 + (omega * L) ** 2)
    return G_CORE / coil_conductance, omega / (2 * np.pi)


def test_series_loss_resonance_and_margin(tmp_path):
    frequency = np.linspace(0.6e9, 1.6e9, 2001)
    write(tmp_path / "ac.dat", frequency, *tank(frequency))
    margin, f_tank = tank_margin(*read_admittances(tmp_path / "ac.dat"))
    margin_known, f_known = expected()
    assert f_tank == pytest.approx(f_known, rel=1e-4)
    assert f_known == pytest.approx(1.000e9, rel=2e-3)
    assert margin == pytest.approx(margin_known, rel=1e-3)


def test_lossless_formula_would_miss():
    _, f_known = expected()
    assert abs(f_known - 1 / (2 * np.pi * np.sqrt(L * C))) / f_known > 0.015


def test_positive_core_conductance_gives_negative_margin():
    frequency = np.linspace(0.6e9, 1.6e9, 2001)
    margin, _ = tank_margin(frequency, *tank(frequency, core_conductance=+G_CORE))
    assert margin == pytest.approx(-expected()[0], rel=1e-3)


def test_core_and_coil_columns_not_swapped(tmp_path):
    frequency = np.linspace(0.6e9, 1.6e9, 2001)
    total, coil = tank(frequency)
    margin, _ = tank_margin(frequency, total, coil)
    assert margin == pytest.approx(expected()[0], rel=1e-3)
    with pytest.raises(ValueError):
        tank_margin(frequency, coil, total)


def test_no_resonance_in_sweep_fails():
    frequency = np.linspace(1.5e9, 2.0e9, 101)
    with pytest.raises(ValueError):
        tank_margin(frequency, *tank(frequency))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_admittances(tmp_path / "absent.dat")


def test_truncated_file_fails(tmp_path):
    frequency = np.linspace(0.6e9, 1.6e9, 11)
    write(tmp_path / "ac.dat", frequency, *tank(frequency))
    text = (tmp_path / "ac.dat").read_text()
    (tmp_path / "ac.dat").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        read_admittances(tmp_path / "ac.dat")


def test_garbled_value_fails(tmp_path):
    frequency = np.linspace(0.6e9, 1.6e9, 11)
    write(tmp_path / "ac.dat", frequency, *tank(frequency))
    lines = (tmp_path / "ac.dat").read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    (tmp_path / "ac.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_admittances(tmp_path / "ac.dat")


def test_empty_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("")
    with pytest.raises(ValueError):
        read_admittances(tmp_path / "ac.dat")
