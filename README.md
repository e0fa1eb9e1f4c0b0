# fantail

fantail is a 1 GHz complementary cross-coupled LC oscillator on IHP SG13G2. It is
the carrier source for the class-E coil driver of an implanted glucose sensor, and
its main figure is a proven start at 1.08 V. The tank coil is a stacked
multi-spiral inductor outside the core (38 nH, Q 5.3 at 1 GHz, or the measured
31 nH), modelled in the testbenches as a lumped pi-model. The core runs an NMOS
and a PMOS cross-coupled pair from a PMOS tail mirror; the PMOS pair sits in its own
n-well tied to the tail so that it has no body effect at 1.08 V and -20 °C. A
MIM bank switched by an NMOS selects range 0 (1.000 GHz with 38 nH) or range 1
(1.15 times that), and a self-biased inverter buffer turns the tank swing into
complementary CMOS outputs for the class-E driver's inverters.

```
 VDD ───────────┬─────────────────────────────────────┐
                │                                     │
 IREF ──► fantail_tail ──TAIL──► fantail_core ──── LP ┼──┐
 (20 µA)  PMOS mirror 1:25       NMOS and PMOS    ─── LN ┼─┐│  coil (off-core)
          gate RC filter         cross-coupled          │ ││  38 or 31 nH, 45 Ω
             ▲ ENO, ENB          pairs                  │ ││
             │                                          │ ││
 EN ────► fantail_ctrl ──BANK_ON, BANK_OFF──► fantail_bank ├─┤  fixed MIM and
 RANGE ─► (kit cells)                         on LP, LN     ││  MIM–NMOS–MIM
             │ ENO, ENB                                     ││
             └──────────────► fantail_buf ◄──── LP, LN ─────┘│
                              ├──► OUTP ──► class-E inverter (sg13g2_inv_8)
                              └──► OUTN ──► class-E inverter (sg13g2_inv_8)
```

## Results

Figures from the clean-clone CI run of commit b75cdf9 on 2026-12-22 (`.ci/run`,
which calls `make check`; SIGNOFF OPEN, 755 s on 8 cores, of which the specification
rows took 688 s and the planted fault 64 s). Every
figure is from the schematic: the blocks are simulated as transistors with
estimated wire loads, and no layout is drawn yet. A row of the specification that
requires extracted transistors is therefore still open even where the schematic
meets it.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| startup_margin | at least 1.5 | 2.81 | ss_hot, 31 nH, range 0, mismatch sample 51 of 100 | schematic | met on the schematic; extracted run pending |
| startup_time | at most 500 ns | 226 ns | ss_cold, 31 nH, range 0 | schematic | met |
| amplitude | at least 300 mV | 650 mV | ss_hot, 31 nH, range 0 | schematic | met on the schematic; extracted run pending |
| range_ratio | 1.10 to 1.20 | 1.185 (least 1.126) | ss_hot, 31 nH | schematic | met |
| supply_pushing | at most 3 % | 1.99 % | ff_cold, 38 nH, range 1 | schematic | met |
| supply_power | at most 1.2 mW | 0.960 mW | tt, 31 nH, range 1 | schematic | met |
| model_frequency | within ±2 % | none | | model | pending: the model is not built |
| phase_noise (stretch) | at most -110 dBc/Hz | none | | model | not built; gates nothing |
| carrier_frequency | within ±3 % | +1.52 % | tt, 31 nH | schematic | met |
| output_duty | 45 to 55 % | 52.5 % | ss_hot, 31 nH, range 1 | schematic | met |
| logic_bench | 0 failures | none | | | pending: RTL and bench not written |
| logic_routing | 0 violations | none | | | pending: flow not run |
| logic_setup_slack | at least 0 ns | none | | | pending: flow not run |
| logic_hold_slack | at least 0 ns | none | | | pending: flow not run |

The project adds rows of its own in `signoff/fantail.toml`.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| idle_current | at most 1 µA at tt | 0.012 µA | tt | met |
| power_up_current | at most 1 µA at tt | 0.013 µA | tt, supply ramped with EN open | met |
| power_up_no_pulse | class-E inverter outputs at least 90 % of their supply | 99.998 % | ss_cold, EN open | met |
| switch_voltage | at most 1.5 V | 1.438 V | ff_cold, 38 nH, range 1 | met |
| switch_voltage_push | at most 1.5 V | 1.380 V | ss_cold, 31 nH, range 0 | met |
| output_high (peak) | at least 90 % of VDD | 105.1 % | ff_cold, 31 nH, range 0 | met |
| output_low (trough) | at most 10 % of VDD | -2.4 % | ff_cold, 31 nH, range 0 | met |
| output_duty_n | 45 to 55 % | 52.5 % | ss_hot, 38 nH, range 1 | met |

The start-up bench holds the tank quiet with a 50 Ω bench resistor until the 1 mV
seed, because the symmetric deck otherwise starts from round-off before the tail
reaches 90 % (Design failures, "Round-off starts the tank before the seed"). The
output duty has been run under mismatch only in the buffer's own bench, where 20
samples at ss_cold with 0.3 V peak at 1.3 GHz spread from 44.9 to 53.3 %, one of
them below the 45 % limit; this is listed in `signoff/pending`.

## Use

    make          # the whole circuit at typical: frequency, amplitude, margin and power, both ranges and coils
    make check    # the tests: pytest, then signoff run signoff/fantail.toml, whole

`make check` is the test command that CI runs (`.ci/run`). `make tables` writes the
gm/ID tables under `build/tables` and prints the core's stack budget; `make
startup` and `make mc` run the start-up transient at every corner and the margin
over 100 mismatch samples at the slow corners, and `make asymmetric` runs the
start-up transient with the seed coil's unequal shunt capacitances, outside CI.

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows of the
specification are open, the verdict is SIGNOFF OPEN, and every open row and every
part not built yet is listed with its reason in `signoff/pending`, which CI prints.

## Pins

| pin | type | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -20 to 85 °C |
| IREF | current input | 20 µA sunk by the host, which turns its sink off while EN is low |
| EN | CMOS input, static | high runs the oscillator; low turns the tail off, holds OUTP and OUTN low and leaves only leakage; weak pull-down |
| RANGE | CMOS input, static | low selects range 0, high selects range 1; weak pull-down |
| LP, LN | analog | tank nodes, wired to the off-core coil |
| OUTP, OUTN | CMOS outputs | complementary carrier, OUTP high while V(LP) > V(LN), each driving one class-E inverter |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `fantail.sp`, which wires them with the estimated wire loads |
| `bench/` | ngspice testbenches (margin, tran, ratio, push, idle, power_up) and their fixtures (coil, host bias sink, class-E load) |
| `fantail/` | Python: the margin measurement, the gm/ID tables and their reader |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests, with `tests/faults/` for planted faults |
| `doc/` | the design review table and the failure log |

The gm/ID tables come from `python3 -m fantail.tables`, which writes them under
`build/`; no generated file is committed.
