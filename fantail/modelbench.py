"""The model bench: block runs at one corner, the fitted model, and a kicked transient
of the whole circuit to hold the model against.

Runs as a signoff command bench from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_RANGE_SEL and SIGNOFF_COIL_NH set.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from fantail import model
from fantail.spice import spice_number
from fantail.wrdata import read_two_complex

AMPLITUDES = [0.02, 0.2, 0.4] + [round(0.1 * k, 1) for k in range(5, 13)] + [1.4, 1.6, 1.8]
DRIVE_NS = 20
FOURIER_PERIODS = 8
HARMONICS = (3, 5)
SWEEP_GHZ = (0.6, 1.8)
OFFSETS = np.logspace(4, 7, 31)


class BenchError(Exception):
    pass


# netlist values the model shares with the benches

def subckt_lines(path, name):
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt" and fields[1] == name:
                inside = True
                lines.append(fields)
            elif inside and fields[0].lower() == ".ends":
                return lines
            elif inside:
                lines.append(fields)
    raise BenchError(f"{path}: no complete subcircuit {name}")


def element(lines, name, path):
    for fields in lines:
        if fields[0].lower() == name:
            return fields
    raise BenchError(f"{path}: no element {name}")


def read_coil(root, coil_nh):
    path = os.path.join(root, "bench/coil_pi.sp")
    lines = subckt_lines(path, "coil_pi")
    defaults = dict(field.split("=") for field in lines[0][2:] if "=" in field)
    shunts = [spice_number(defaults[key]) for key in ("shunt_a", "shunt_b")]
    if shunts[0] != shunts[1]:
        raise BenchError(f"{path}: the model takes equal shunts, found {shunts}")
    return {
        "inductance": coil_nh * 1e-9,
        "series_resistance": spice_number(element(lines, "rseries", path)[3]),
        "feed_capacitance": spice_number(element(lines, "cfeed", path)[3]),
        "shunt_capacitance": shunts[0],
    }


def read_wires(root):
    path = os.path.join(root, "spice/fantail.sp")
    lines = subckt_lines(path, "fantail")
    side = spice_number(element(lines, "cwire_lp", path)[3])
    if spice_number(element(lines, "cwire_ln", path)[3]) != side:
        raise BenchError(f"{path}: the model takes equal wire loads on LP and LN")
    across = spice_number(element(lines, "cwire_tank", path)[3])
    tail = [" ".join(element(lines, name, path)) for name in ("rwire_tail", "cwire_tail")]
    return side, across + side / 2, tail


# decks

def kit_cells(netlist, names):
    """Kit standard cells that the fixtures use and the block netlist does not hold."""
    with open(netlist) as handle:
        have = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    library = os.path.join(environment_value("PDK_ROOT"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(library) as handle:
        text = handle.read()
    cells = []
    for name in names:
        if name in have:
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{library}: no subcircuit {name}")
        cells.append(match.group(0))
    return "\n".join(cells)


def deck_head(title, environment, root):
    return "\n".join([
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        kit_cells(environment["SIGNOFF_NETLIST"], ["sg13g2_inv_8"]),
        f".include {root}/bench/fixture.sp",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "ven ENO VSS {vdd}",
        "venb ENB VSS 0",
        "",
    ])


def core_fixture(tail_wires):
    return "\n".join([
        "xsink IREF ENO VSS iref_sink",
        "xtail VDD IREF ENO TAIL_OUT fantail_tail",
        *tail_wires,
        "xcore TAIL LP LN VSS fantail_core",
        "cside_p LP VSS {side}",
        "cside_n LN VSS {side}",
        "",
    ])


def blocks_deck(environment, root, tail_wires):
    """Bank in both ranges and buffer, each driven across its tank pins at the core's
    own common-mode level, differentially and then in common mode."""
    return deck_head("fantail bank and buffer admittance", environment, root) + "\n".join([
        ".param bank_on=1 phase=180 side=0.13p cm=0.4",
        "vbank BANK_ON VSS {bank_on*vdd}",
        "vbank_p BP VSS dc {cm} ac 0.5",
        "vbank_n BN VSS dc {cm} ac 0.5 {phase}",
        "xbank BP BN BANK_ON ENO VDD VSS fantail_bank",
        "vbuf_p FP VSS dc {cm} ac 0.5",
        "vbuf_n FN VSS dc {cm} ac 0.5 {phase}",
        "xbuf FP FN ENO ENB OUTP OUTN VDD VSS fantail_buf",
        "xload_p OUTP VSS class_e_load vsup={vdd}",
        "xload_n OUTN VSS class_e_load vsup={vdd}",
        "* core at rest, for the common-mode level",
        core_fixture(tail_wires),
        "lrest LP LN 1u",
        ".control",
        "set num_threads=1",
        "op",
        "let cm_level = v(lp)",
        "echo \"core_cm_v = $&cm_level\"",
        "alterparam cm = $&cm_level",
        "foreach range 0 1",
        "  if $range = 0",
        "    alterparam bank_on = 1",
        "  else",
        "    alterparam bank_on = 0",
        "  end",
        "  alterparam phase = 180",
        "  reset",
        f"  ac lin 241 {SWEEP_GHZ[0]}e9 {SWEEP_GHZ[1]}e9",
        "  let bank = (i(vbank_n) - i(vbank_p)) / 2",
        "  let buffer = (i(vbuf_n) - i(vbuf_p)) / 2",
        "  wrdata diff-$range bank buffer",
        "  alterparam phase = 0",
        "  reset",
        f"  ac lin 241 {SWEEP_GHZ[0]}e9 {SWEEP_GHZ[1]}e9",
        "  let bank = -i(vbank_p) / 0.5",
        "  let buffer = -i(vbuf_p) / 0.5",
        "  wrdata common-$range bank buffer",
        "end",
        ".endc",
        ".end",
        "",
    ])


def core_deck(environment, root, tail_wires, frequency, side):
    """The core alone on its tail, driven across LP and LN by a floating sine so that
    its common mode settles as in the tank, loaded per side as the tank loads it."""
    lines = [
        f".param amp=0.1 freq={frequency:.6e} side={side:.6e}",
        core_fixture(tail_wires),
        "vdrive LP LN dc 0 sin(0 {amp} {freq})",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "save v(lp) v(ln) i(vdrive)",
        "let index = 0",
        f"foreach amplitude {' '.join(str(a) for a in AMPLITUDES)}",
        "  alterparam amp = $amplitude",
        "  reset",
        f"  tran 2p {DRIVE_NS}n 0 2p",
        "  linearize v(lp) v(ln) i(vdrive)",
        "  let vd = v(lp) - v(ln)",
        "  let id = -i(vdrive)",
        "  wrdata drive-$&index vd id",
        "  let index = index + 1",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return deck_head("fantail core describing function", environment, root) + "\n".join(lines)


def noise_deck(environment, root, tail_wires, side):
    """Differential noise current of the core and tail at their operating point, and two
    lone poly resistors whose noise must be thermal. KLU gives wrong .noise results, so
    the deck asks for Sparse."""
    return deck_head("fantail core noise at the operating point", environment, root) + "\n".join([
        f".param side={side:.6e}",
        core_fixture(tail_wires),
        "lrest LP LN 1u",
        "iinject LN LP dc 0 ac 1",
        "* .noise asks for an input source; this one drives nothing",
        "vreference REFERENCE VSS dc 0 ac 1",
        "rreference REFERENCE VSS 1k",
        "ibias_rppd VSS RPPD_TOP dc 1u",
        "xcheck_rppd RPPD_TOP VSS VSS rppd w=0.5u l=6u",
        "ibias_rhigh VSS RHIGH_TOP dc 0.2u",
        "xcheck_rhigh RHIGH_TOP VSS VSS rhigh w=0.5u l=12u",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "op",
        "let r_rppd = v(rppd_top) / 1u",
        "let r_rhigh = v(rhigh_top) / 0.2u",
        "echo \"rppd_ohm = $&r_rppd\"",
        "echo \"rhigh_ohm = $&r_rhigh\"",
        "ac dec 20 1e3 3e9",
        "let impedance = v(lp) - v(ln)",
        "wrdata impedance impedance",
        "noise v(lp,ln) vreference dec 20 1e3 3e9",
        "setplot noise1",
        "wrdata noise onoise_spectrum",
        "noise v(rppd_top) vreference lin 2 1e6 2e6",
        "let rppd_noise = noise3.onoise_spectrum[0]",
        "echo \"rppd_noise = $&rppd_noise\"",
        "noise v(rhigh_top) vreference lin 2 1e6 2e6",
        "let rhigh_noise = noise5.onoise_spectrum[0]",
        "echo \"rhigh_noise = $&rhigh_noise\"",
        ".endc",
        ".end",
        "",
    ])


def circuit_deck(environment, root, range_sel, coil_nh):
    """The whole circuit, kicked, as the ratio bench runs it."""
    return "\n".join([
        "fantail kicked transient for the model",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        kit_cells(environment["SIGNOFF_NETLIST"], ["sg13g2_inv_8"]),
        f".include {root}/spice/fantail.sp",
        f".include {root}/bench/coil_pi.sp",
        f".include {root}/bench/fixture.sp",
        "vsupply vdd 0 {vdd}",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        f"vrange range_drive 0 {{{range_sel}*vdd}}",
        "rrange range_drive range 1k",
        "vkey key_drive 0 0",
        "rkey key_drive key 1k",
        "xsink iref en_drive 0 iref_sink",
        "xdut vdd 0 iref en range key lp ln outp outn fantail",
        f"xcoil lp ln 0 coil_pi coil_nh={coil_nh}",
        "xload_p outp 0 class_e_load vsup={vdd}",
        "xload_n outn 0 class_e_load vsup={vdd}",
        "* 0.2 V differential kick",
        "ikick ln lp pwl(0 0 1n 0 1.001n 2.6m 1.051n 2.6m 1.052n 0)",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "save v(lp) v(ln)",
        "tran 2p 100n 0 5p",
        "let vd = v(lp) - v(ln)",
        "let first = -1",
        "let last = -1",
        "let top = -1",
        "let bottom = 1",
        "meas tran first when vd=0 rise=1 from=55n",
        "meas tran last when vd=0 rise=41 from=55n",
        "meas tran top max vd from=55n to=100n",
        "meas tran bottom min vd from=55n to=100n",
        "if first < 0 | last < 0 | top < 0 | bottom > 0",
        "  echo \"model: no steady oscillation in the transient\"",
        "  quit 1",
        "end",
        "let f_tran = 40 / (last - first)",
        "let amp_tran = (top - bottom) / 2",
        "echo \"f_tran_hz = $&f_tran\"",
        "echo \"amp_tran_v = $&amp_tran\"",
        "linearize v(lp) v(ln)",
        "let vd = v(lp) - v(ln)",
        "wrdata circuit vd",
        ".endc",
        ".end",
        "",
    ])


# runs

def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name}.sp (exit {result.returncode}); see {name}.log")
    for marker in ("Error", "error:", "incomplete or empty netlist"):
        if marker in log:
            raise BenchError(f"{name}.log reports '{marker}'")
    return log


def echoed(log, name, deck):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{deck}: expected one '{name} = ...' line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is not finite")
    return value


def read_columns(path, columns):
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BenchError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too few points or a value that is not finite")
    return data


def read_pair(path):
    """Frequency and two complex vectors, as wrdata writes them."""
    try:
        return read_two_complex(path)
    except (ValueError, OSError) as error:
        raise BenchError(str(error)) from None


def read_drive(path):
    data = read_columns(path, 4)
    if not np.allclose(data[:, 0], data[:, 2], rtol=1e-9, atol=1e-15):
        raise BenchError(f"{path}: voltage and current do not share their times")
    return data[:, 0], data[:, 1], data[:, 3]


# model

def design_frequency(range_sel, coil_nh):
    return 1e9 * math.sqrt(38 / coil_nh) * (1.15 if range_sel else 1.0)


def fit(folder, root, range_sel, coil_nh, temperature):
    """The model from the block runs in a run folder."""
    with open(os.path.join(folder, "model.json")) as handle:
        setup = json.load(handle)
    coil = read_coil(root, coil_nh)
    side, wire_across, _ = read_wires(root)

    frequency, bank, buffer = read_pair(os.path.join(folder, f"diff-{range_sel}"))
    blocks = [model.AdmittanceTable(frequency, bank, "bank"),
              model.AdmittanceTable(frequency, buffer, "buffer")]
    tank = model.Tank(coil, wire_across, blocks)

    drive = setup["drive_hz"]
    conductance, capacitance, amplitude = [], [], []
    harmonics = {n: [] for n in HARMONICS}
    for index in range(len(AMPLITUDES)):
        time, voltage, current = read_drive(os.path.join(folder, f"drive-{index}"))
        admittance, swing = model.fundamental(time, voltage, current, drive, FOURIER_PERIODS)
        # the fixture's own load per side is in series across the tank
        admittance -= 2j * math.pi * drive * setup["side_f"] / 2
        amplitude.append(swing)
        conductance.append(admittance.real)
        capacitance.append(admittance.imag / (2 * math.pi * drive))
        for n, phasor in zip(HARMONICS, model.phasors(time, current, drive, FOURIER_PERIODS, HARMONICS)):
            harmonics[n].append(abs(phasor))
    core = model.CoreFunction(amplitude, conductance, capacitance, harmonics)

    omega_low, omega_high = (2 * math.pi * f * 1e9 for f in SWEEP_GHZ)
    oscillator = model.Oscillator(tank, core, omega_low, omega_high)

    data = read_columns(os.path.join(folder, "impedance"), 3)
    noise = read_columns(os.path.join(folder, "noise"), 2)
    # ngspice steps its AC and noise sweeps a little apart, so |Z| is taken at the noise's points
    noise_frequency = noise[:, 0]
    if noise_frequency[0] < data[0, 0] * 0.999 or noise_frequency[-1] > data[-1, 0] * 1.001:
        raise BenchError("the noise sweep runs outside the AC sweep")
    impedance = np.exp(np.interp(np.log(noise_frequency), np.log(data[:, 0]),
                                 np.log(np.abs(data[:, 1] + 1j * data[:, 2]))))
    core_noise = (noise[:, 1] / impedance) ** 2
    white = math.exp(np.interp(math.log(oscillator.frequency), np.log(noise_frequency), np.log(core_noise)))
    corner = model.flicker_corner(noise_frequency, core_noise, white)
    kelvin = temperature + 273.15
    factor = model.noise_factor(white, oscillator.tank_conductance, kelvin)
    phase_noise = oscillator.phase_noise(OFFSETS, white, kelvin, corner)
    at_1mhz = float(oscillator.phase_noise(1e6, white, kelvin, corner))
    return {
        "oscillator": oscillator, "core": core, "blocks": blocks, "tank": tank, "coil": coil,
        "noise_factor": factor, "flicker_corner": corner, "white": white,
        "phase_noise": phase_noise, "pn_1mhz": at_1mhz,
    }


def figures(result, f_tran, fundamental_tran, peak_tran):
    oscillator = result["oscillator"]
    omega = oscillator.omega
    bank, buffer = result["blocks"]
    return [
        ("f_model_ghz", oscillator.frequency / 1e9),
        ("f_tran_ghz", f_tran / 1e9),
        ("f_err_pct", 100 * (oscillator.frequency - f_tran) / f_tran),
        ("amp_model_mv", 1e3 * oscillator.amplitude),
        ("amp_tran_mv", 1e3 * fundamental_tran),
        ("amp_peak_tran_mv", 1e3 * peak_tran),
        ("core_c_ff", 1e15 * oscillator.core_capacitance),
        ("bank_c_ff", 1e15 * bank.capacitance(omega)),
        ("buffer_c_ff", 1e15 * buffer.capacitance(omega)),
        ("tank_g_ms", 1e3 * oscillator.tank_conductance),
        ("loaded_q", oscillator.q),
        ("noise_factor_db", 10 * math.log10(result["noise_factor"])),
        ("flicker_corner_mhz", result["flicker_corner"] / 1e6),
        ("pn_1mhz_dbc", result["pn_1mhz"]),
    ]


def environment_value(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise BenchError(f"{name} is not set")
    return value


def bench():
    environment = {name: environment_value(name) for name in
                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    folder = environment["SIGNOFF_DIR"]
    root = os.getcwd()
    range_sel = int(float(environment_value("SIGNOFF_RANGE_SEL")))
    coil_nh = float(environment_value("SIGNOFF_COIL_NH"))
    temperature = float(environment_value("SIGNOFF_TEMP"))
    coil = read_coil(root, coil_nh)
    side_wire, _, tail_wires = read_wires(root)

    log = run_deck(folder, "blocks", blocks_deck(environment, root, tail_wires))
    echoed(log, "core_cm_v", "blocks.sp")
    frequency, bank_common, buffer_common = read_pair(os.path.join(folder, f"common-{range_sel}"))
    drive = design_frequency(range_sel, coil_nh)
    omega = 2 * math.pi * drive
    side = (coil["shunt_capacitance"] + side_wire
            + np.interp(drive, frequency, bank_common.imag) / omega
            + np.interp(drive, frequency, buffer_common.imag) / omega)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"drive_hz": drive, "side_f": side, "range_sel": range_sel,
                   "coil_nh": coil_nh, "temp_c": temperature}, handle)

    run_deck(folder, "core", core_deck(environment, root, tail_wires, drive, side))

    log = run_deck(folder, "noise", noise_deck(environment, root, tail_wires, side))
    if "Using SPARSE 1.3" not in log:
        raise BenchError("noise.sp did not run on Sparse 1.3; KLU gives wrong .noise results")
    for resistor in ("rppd", "rhigh"):
        thermal = 4 * model.BOLTZMANN * (temperature + 273.15) * echoed(log, f"{resistor}_ohm", "noise.sp")
        ratio = echoed(log, f"{resistor}_noise", "noise.sp") ** 2 / thermal
        print(f"{resistor}_noise_ratio = {ratio:.4f}")
        if not 0.8 <= ratio <= 1.25:
            raise BenchError(f"the {resistor} resistor's noise is {ratio:.3f} of 4kTR")

    log = run_deck(folder, "circuit", circuit_deck(environment, root, range_sel, coil_nh))
    f_tran = echoed(log, "f_tran_hz", "circuit.sp")
    amp_tran = echoed(log, "amp_tran_v", "circuit.sp")

    data = read_columns(os.path.join(folder, "circuit"), 2)
    fundamental_tran = abs(model.phasors(data[:, 0], data[:, 1], f_tran, 40)[0])

    result = fit(folder, root, range_sel, coil_nh, temperature)
    with open(os.path.join(folder, "phase_noise.csv"), "w") as handle:
        handle.write("offset_hz,pn_dbc_hz\n")
        for offset, value in zip(OFFSETS, result["phase_noise"]):
            handle.write(f"{offset:.6g},{value:.3f}\n")
    for name, value in figures(result, f_tran, fundamental_tran, amp_tran):
        print(f"{name} = {value:.6g}")
    return 0


def report(folder):
    """The model's longer records for one run folder of the model bench."""
    with open(os.path.join(folder, "model.json")) as handle:
        setup = json.load(handle)
    result = fit(folder, os.getcwd(), setup["range_sel"], setup["coil_nh"], setup["temp_c"])
    oscillator = result["oscillator"]
    core = result["core"]
    print(f"model of {folder}")
    print("core describing function (model input, from the drive runs)")
    print("  amplitude_v  g_core_ms  c_core_ff")
    for amplitude, conductance, capacitance in zip(core.amplitude, core.conductance, core.capacitance):
        print(f"  {amplitude:11.3f}  {1e3 * conductance:9.3f}  {1e15 * capacitance:9.1f}")
    print(f"model steady state: {1e3 * oscillator.amplitude:.1f} mV at {oscillator.frequency / 1e9:.4f} GHz,"
          f" loaded Q {oscillator.q:.2f}, noise factor {10 * math.log10(result['noise_factor']):.2f} dB,"
          f" flicker corner {result['flicker_corner'] / 1e6:.3f} MHz")
    print("model phase noise (Leeson estimate from .noise at the operating point)")
    print("  offset_hz  pn_dbc_hz")
    for offset, value in zip(OFFSETS, result["phase_noise"]):
        print(f"  {offset:9.3g}  {value:9.2f}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "--report":
        return report(argv[2])
    if len(argv) != 1:
        print("usage: python3 -m fantail.modelbench [--report RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        return bench()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
