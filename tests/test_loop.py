import numpy as np
import pytest

from fantail.loop import loop_gain, main, phase_margin, read_injection

GM = 0.4e-3
G_OUT = 40e-6
C_OUT = 200e-15
C_IN = 60e-15
C_MILLER = 2e-15
G_BIAS = 1 / 195e3
FREQUENCY = np.logspace(6, 10.3, 400)


def stage(frequency, gm=GM):
    """Closed-loop impedance matrix of an inverting stage biased by a resistor."""
    s = 2j * np.pi * frequency
    across = G_BIAS + s * C_MILLER
    admittance = np.empty((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = s * C_IN + across
    admittance[:, 0, 1] = -across
    admittance[:, 1, 0] = gm - across
    admittance[:, 1, 1] = G_OUT + s * C_OUT + across
    return np.linalg.inv(admittance)


def known_gain(frequency, gm=GM):
    s = 2j * np.pi * frequency
    to_ground, across, at_output = s * C_IN, G_BIAS + s * C_MILLER, G_OUT + s * C_OUT
    output = 1 / (at_output + to_ground * across / (to_ground + across))
    return gm * output * across / (to_ground + across)


def known_margin():
    frequency = np.logspace(6, 10.3, 200001)
    gain = known_gain(frequency)
    k = np.nonzero(np.abs(gain) <= 1)[0][0]
    return 180 + np.degrees(np.angle(gain[k])), frequency[k]


def injections(frequency, gm=GM):
    impedance = stage(frequency, gm)
    into_input = (impedance[:, 0, 0], impedance[:, 1, 0])
    into_output = (impedance[:, 0, 1], impedance[:, 1, 1])
    return into_input, into_output


def write(path, frequency, voltages):
    with open(path, "w") as handle:
        for f, v_in, v_out in zip(frequency, *voltages):
            handle.write(f" {f:.10e} {v_in.real:.10e} {v_in.imag:.10e} {f:.10e} {v_out.real:.10e} {v_out.imag:.10e}\n")


def test_loop_gain_of_a_known_stage():
    gain = loop_gain(*injections(FREQUENCY))
    assert np.allclose(gain, known_gain(FREQUENCY), rtol=1e-6)


def test_margin_unity_and_low_frequency_gain():
    margin, unity, low = phase_margin(FREQUENCY, loop_gain(*injections(FREQUENCY)))
    margin_known, unity_known = known_margin()
    assert low == pytest.approx(known_gain(FREQUENCY[:1])[0].real, rel=1e-4)
    assert low == pytest.approx(GM / G_OUT, rel=0.02)
    assert unity == pytest.approx(unity_known, rel=5e-3)
    assert margin == pytest.approx(margin_known, abs=0.2)
    assert 45 < margin < 60


def test_double_transconductance_doubles_the_gain():
    _, _, low = phase_margin(FREQUENCY, loop_gain(*injections(FREQUENCY, gm=2 * GM)))
    assert low == pytest.approx(known_gain(FREQUENCY[:1], gm=2 * GM)[0].real, rel=1e-4)
    assert low == pytest.approx(2 * GM / G_OUT, rel=0.02)


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError, match="negative feedback"):
        phase_margin(FREQUENCY, loop_gain(*injections(FREQUENCY, gm=-GM)))


def test_swapped_injections_do_not_pass_as_the_loop():
    into_input, into_output = injections(FREQUENCY)
    margin_known, _ = known_margin()
    try:
        margin, _, low = phase_margin(FREQUENCY, loop_gain(into_output, into_input))
    except ValueError:
        return
    assert abs(low - GM / G_OUT) > 0.5 * GM / G_OUT or abs(margin - margin_known) > 10


def test_files_and_main(tmp_path, capsys):
    into_input, into_output = injections(FREQUENCY)
    for side in ("p", "n"):
        write(tmp_path / f"loop_{side}_in.dat", FREQUENCY, into_input)
        write(tmp_path / f"loop_{side}_first.dat", FREQUENCY, into_output)
    assert main(["loop", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(known_margin()[0], abs=0.2)
    assert float(printed["loop_p_gain"]) == pytest.approx(known_gain(FREQUENCY[:1])[0].real, rel=1e-3)


def test_missing_file_fails(tmp_path):
    write(tmp_path / "loop_p_in.dat", FREQUENCY, injections(FREQUENCY)[0])
    assert main(["loop", str(tmp_path)]) == 1


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" 1e6 0.1 0.2 1e6 0.3\n 2e6 0.1 0.2 2e6 0.3\n 3e6 0.1 0.2 3e6 0.3\n")
    with pytest.raises(ValueError, match="columns"):
        read_injection(path)
    path.write_text(" 1e6 0.1 0.2 1e6 0.3 x\n" * 3)
    with pytest.raises(ValueError, match="not a number"):
        read_injection(path)
    write(path, FREQUENCY[:2], tuple(v[:2] for v in injections(FREQUENCY)[0]))
    with pytest.raises(ValueError, match="too few"):
        read_injection(path)
    write(path, FREQUENCY[::-1], tuple(v[::-1] for v in injections(FREQUENCY)[0]))
    with pytest.raises(ValueError, match="does not rise"):
        read_injection(path)


def test_gain_below_one_is_refused():
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(FREQUENCY, loop_gain(*injections(FREQUENCY, gm=0.5 * G_OUT)))
