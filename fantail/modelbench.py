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
# Drive runs by gear with 5 ps steps and the circuit run by trapezoidal steps of up to
# 20 ps, both at reltol 1e-3. Against reltol 1e-4 with gear's 2 and 5 ps, the model's
# frequency moved by -0.02 % and f_err_pct by up to +0.11 (ss_cold and ff_cold, 38 nH,
# range 1).
DRIVE_STEP_PS = 5
FOURIER_PERIODS = 8
HARMONICS = (3, 5)
SWEEP_GHZ = (0.6, 1.8)
OFFSETS = np.logspace(4, 7, 31)


class BenchError(Exception):
    pass


# netlist values the model shares with the benches

TANK_BLOCKS = ("fantail_core", "fantail_bank", "fantail_buf")
TAIL_BLOCKS = ("fantail_core", "fantail_tail")
BLOCKS = ("fantail_core", "fantail_tail", "fantail_bank", "fantail_buf", "fantail_ctrl", "fantail_keep")
ROUTE_MISMATCH = (0.05, 0.1)


def statements(path):
    """The netlist's lines as fields, with continuation lines joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].startswith("+"):
                if not lines:
                    raise BenchError(f"{path}:{number}: continuation line with nothing to continue")
                lines[-1].extend(line.lstrip()[1:].split())
            else:
                lines.append(fields)
    return lines


def subckts(path):
    found, current = {}, None
    for fields in statements(path):
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = [fields]
        elif keyword == ".ends" and current:
            found[current[0][1].lower()] = current
            current = None
        elif current is not None:
            current.append(fields)
    return found


def subckt_lines(path, name):
    lines = subckts(path).get(name.lower())
    if lines is None:
        raise BenchError(f"{path}: no complete subcircuit {name}")
    return lines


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


# route loads of the drawn top cell

def capacitors(lines, path):
    found = []
    for fields in lines[1:]:
        if not fields[0].lower().startswith("c"):
            continue
        try:
            value = spice_number(fields[3])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: {lines[0][1]}: no plain value in '{' '.join(fields)}'") from None
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


def net_capacitance(found, net, apart=()):
    """Capacitance from one net to every other net but those kept apart."""
    total = 0.0
    for first, second, value in found:
        if first == second or net not in (first, second):
            continue
        if (second if first == net else first) not in apart:
            total += value
    return total


def route_loads(path):
    """Route capacitance of LP, LN, across them and of TAIL, in fF: the flat top cell's
    own less what the blocks' extractions already hold on the same ports."""
    cells = subckts(path)
    if "fantail" not in cells:
        raise BenchError(f"{path} holds no subcircuit fantail; the route loads come from the "
                         "extraction of the drawn top cell")
    top = cells["fantail"]
    for block in TANK_BLOCKS + TAIL_BLOCKS:
        if block not in cells:
            raise BenchError(f"{path}: no complete subcircuit {block}")

    nets = set()
    for fields in top[1:]:
        names = [field.lower() for field in fields[1:] if "=" not in field]
        if fields[0].lower().startswith("x") and names and names[-1] in BLOCKS:
            raise BenchError(f"{path}: the top cell fantail places the blocks as instances; "
                             "the route loads need its flat extraction")
        nets.update(names)
    for net in ("lp", "ln", "tail"):
        if net not in nets:
            raise BenchError(f"{path}: the top cell fantail has no net {net.upper()}")

    def own(blocks, net, apart=()):
        total = 0.0
        for block in blocks:
            ports = [port.lower() for port in cells[block][0][2:]]
            if net not in ports:
                raise BenchError(f"{path}: {block} has no port {net.upper()}")
            total += net_capacitance(capacitors(cells[block], path), net, apart)
        return total

    def across(found):
        return sum(value for first, second, value in found if {first, second} == {"lp", "ln"})

    found = capacitors(top, path)
    routes = {
        "LP": net_capacitance(found, "lp", ("ln",)) - own(TANK_BLOCKS, "lp", ("ln",)),
        "LN": net_capacitance(found, "ln", ("lp",)) - own(TANK_BLOCKS, "ln", ("lp",)),
        "LP-LN": across(found) - sum(across(capacitors(cells[block], path)) for block in TANK_BLOCKS),
        "TAIL": net_capacitance(found, "tail") - own(TAIL_BLOCKS, "tail"),
    }
    # round to well below the extractor's digits, so that a route of nothing is not a
    # negative residue of the sums
    routes = {name: round(1e15 * value, 6) + 0.0 for name, value in routes.items()}
    for name, value in routes.items():
        if value < 0:
            raise BenchError(f"{path}: the route capacitance of {name} comes out at {value:.3f} fF; the top "
                             "cell's extraction holds less there than the blocks' own")

    lp, ln = routes["LP"], routes["LN"]
    side = (lp + ln) / 2
    share, floor = ROUTE_MISMATCH
    if abs(lp - ln) > share * side + floor:
        raise BenchError(f"{path}: route loads of {lp:.3f} fF on LP and {ln:.3f} fF on LN differ by more "
                         f"than {100 * share:g} % plus {floor:g} fF; the model takes equal sides, and the "
                         "layout is meant to be mirror-symmetric")
    return {
        "route_lp_ff": lp,
        "route_ln_ff": ln,
        "route_mismatch_ff": round(lp - ln, 6) + 0.0,
        "route_side_ff": side,
        "route_across_ff": routes["LP-LN"],
        "route_tail_ff": routes["TAIL"],
    }


def read_wires(routes):
    """Side load, load across the tank with the sides in series, and the tail's route
    lines, from a record of route_loads."""
    try:
        side, across, tail = (1e-15 * float(routes[f"route_{name}_ff"]) for name in ("side", "across", "tail"))
    except KeyError as error:
        raise BenchError(f"no route load {error.args[0]} recorded; run the model bench again") from None
    return side, across + side / 2, [f"cwire_tail TAIL VSS {tail:.6e}"]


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
        "xtail VDD IREF ENO TAIL fantail_tail",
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
        ".option method=gear reltol=1e-3",
        ".control",
        "set num_threads=1",
        "save v(lp) v(ln) i(vdrive)",
        "let index = 0",
        f"foreach amplitude {' '.join(str(a) for a in AMPLITUDES)}",
        "  alterparam amp = $amplitude",
        "  reset",
        f"  tran 2p {DRIVE_NS}n 0 {DRIVE_STEP_PS}p",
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
        ".option method=trap reltol=1e-3",
        ".control",
        "set num_threads=1",
        "save v(lp) v(ln)",
        "tran 2p 100n 0 20p",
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
    _, wire_across, _ = read_wires(setup)
    routes = {name: setup[name] for name in setup if name.startswith("route_")}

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
        "phase_noise": phase_noise, "pn_1mhz": at_1mhz, "routes": routes,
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
        *result["routes"].items(),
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
    routes = route_loads(environment["SIGNOFF_NETLIST"])
    side_wire, _, tail_wires = read_wires(routes)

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
                   "coil_nh": coil_nh, "temp_c": temperature, **routes}, handle)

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
    routes = result["routes"]
    print(f"route loads: LP {routes['route_lp_ff']:.2f} fF, LN {routes['route_ln_ff']:.2f} fF,"
          f" across {routes['route_across_ff']:.2f} fF, TAIL {routes['route_tail_ff']:.2f} fF")
    print(f"model steady state: {1e3 * oscillator.amplitude:.1f} mV at {oscillator.frequency / 1e9:.4f} GHz,"
          f" loaded Q {oscillator.q:.2f}, noise factor {10 * math.log10(result['noise_factor']):.2f} dB,"
          f" flicker corner {result['flicker_corner'] / 1e6:.3f} MHz")
    print("model phase noise (Leeson estimate from .noise at the operating point)")
    print("  offset_hz  pn_dbc_hz")
    for offset, value in zip(OFFSETS, result["phase_noise"]):
        print(f"  {offset:9.3g}  {value:9.2f}")
    return 0


def main(argv):
    if len(argv) not in (1, 3) or len(argv) == 3 and argv[1] != "--report":
        print("usage: python3 -m fantail.modelbench [--report RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        return report(argv[2]) if len(argv) == 3 else bench()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
