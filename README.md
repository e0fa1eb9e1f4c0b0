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

RESULTS_TABLE

## Use

    make          # the whole circuit at typical: frequency, amplitude, margin and power, both ranges and coils
    make check    # the tests: pytest, then signoff run signoff/fantail.toml, whole

`make check` is the test command that CI runs (`.ci/run`). `make tables` writes the
gm/ID tables under `build/tables` and prints the core's stack budget; `make
startup` and `make mc` run the start-up transient at every corner and the margin
over 100 mismatch samples at the slow corners.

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
| `bench/` | ngspice testbenches (margin, tran, ratio, push, idle) and their fixtures (coil, host bias sink, class-E load) |
| `fantail/` | Python: the margin measurement, the gm/ID tables and their reader |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests, with `tests/faults/` for planted faults |
| `doc/` | the design review table and the failure log |

The gm/ID tables come from `python3 -m fantail.tables`, which writes them under
`build/`; no generated file is committed.
