"""Loop gain of the buffer's self-biased first stages from two current injections.

A test current into the stage's input, then into its output, gives the 2 x 2
impedance matrix of the closed loop between those nodes. Every passive path
between them is reciprocal, so the part of the admittance matrix that is not
symmetric is the stage's transconductance. The return ratio of that
transconductance is the loop gain: T = g_m Z0[in, out], where Z0 is the impedance
matrix with g_m removed.
"""

import os
import sys

import numpy as np

from fantail.wrdata import read_two_complex


def read_injection(path):
    """Frequency, V(in) and V(out) for 1 A injected at one node (wrdata, V(in) first)."""
    return read_two_complex(path)


def loop_gain(into_input, into_output):
    """Loop gain T(f) from (V(in), V(out)) for 1 A into the input and into the output."""
    count = len(into_input[0])
    impedance = np.empty((count, 2, 2), dtype=complex)
    impedance[:, 0, 0], impedance[:, 1, 0] = into_input
    impedance[:, 0, 1], impedance[:, 1, 1] = into_output
    admittance = np.linalg.inv(impedance)

    transconductance = admittance[:, 1, 0] - admittance[:, 0, 1]
    passive = admittance.copy()
    passive[:, 1, 0] = admittance[:, 0, 1]
    return transconductance * np.linalg.inv(passive)[:, 0, 1]


def phase_margin(frequency, gain):
    """Return (margin in degrees, unity-gain frequency, low-frequency gain).

    The loop is negative feedback where T is positive at low frequency, within 30
    degrees of the real axis at the sweep's first point; the margin is 180 degrees plus the phase of T where |T| first falls through 1.
    """
    low = gain[0]
    if low.real <= 0 or abs(low.imag) > np.tan(np.radians(30)) * low.real:
        raise ValueError(f"the loop is not negative feedback at {frequency[0]:.3g} Hz (T = {low:.3g})")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain starts at {magnitude[0]:.3g}, below 1")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise ValueError("the loop gain never falls through 1 in the sweep")
    k = falling[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    unity = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
    phase_at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + phase_at_unity, unity, low.real


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    margins = []
    try:
        for side in ("p", "n"):
            frequency, *into_input = read_injection(os.path.join(folder, f"loop_{side}_in.dat"))
            frequency_out, *into_output = read_injection(os.path.join(folder, f"loop_{side}_first.dat"))
            if not np.array_equal(frequency, frequency_out):
                raise ValueError(f"side {side}: the two injections do not share their frequencies")
            margin, unity, low = phase_margin(frequency, loop_gain(into_input, into_output))
            margins.append(margin)
            print(f"pm_{side}_deg = {margin:.2f}")
            print(f"unity_{side}_mhz = {unity / 1e6:.2f}")
            print(f"loop_{side}_gain = {low:.3f}")
    except (OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
