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
complementary CMOS outputs for the class-E driver's inverters. A KEY pin keys the
bank at 40 Mbit/s for backward telemetry, selecting the other range while it is high.
The IP is one drawn cell, `fantail`, of 79.4 × 98.5 µm (7,821 µm²), with the coil
pads, IREF and VDD on its top edge, the outputs and VSS on its bottom edge and the
logic inputs on its right edge. Its abstract obstructs every metal over the whole cell
except the pins, and its routes stay within 0.5 Ω a side from the coil pads and 1 Ω
from the supply pins at the kit's worst case and 85 °C (`doc/datasheet.rst`, "Layout").

```
 VDD ───────────┬─────────────────────────────────────┐
                │                                     │
 IREF ──► fantail_tail ──TAIL──► fantail_core ──── LP ┼──┐
 (20 µA)  PMOS mirror 1:25       NMOS and PMOS    ─── LN ┼─┐│  coil (off-core)
          gate RC filter         cross-coupled          │ ││  38 or 31 nH, 45 Ω
             ▲ ENO               pairs                  │ ││
             │                                          │ ││
 EN ────► fantail_ctrl ──────BANK_ON────────► fantail_bank ├─┤  fixed MIM and
 RANGE ─► (kit cells)                         on LP, LN     ││  MIM–NMOS–MIM
 KEY ───►    │                                              ││
             │ ENO, ENB                                     ││
             └──────────────► fantail_buf ◄──── LP, LN ─────┘│
                              ├──► OUTP ──► class-E inverter (sg13g2_inv_8)
                              └──► OUTN ──► class-E inverter (sg13g2_inv_8)
```

## Results

Figures from the clean-clone CI run of commit 02d9b89 on 2026-12-25 (`.ci/run`,
which calls `make check`, with an empty HOME), on the machine's eight cores. It gave
SIGNOFF PASS for the whole circuit, for the top and for each of the six cells, and took
9.4 minutes. The clone had no copy of the shared lock beside it, so signoff reported
the lock check there as not applicable; `signoff lock` passes in the working checkout.
The whole IP is drawn as one cell (`layout/fantail.py`), the control as the stock OpenROAD flow's final layout
of its RTL, and every bench of the whole circuit simulates the top's flat extraction,
routes included, with the parallel fingers of each transistor merged into one
multiplied device. signoff still labels the transistor rows "met on the schematic",
because the benches' class-E load, the kit's sg13g2_inv_8, is simulated from the kit's
netlist with no layout. The datasheet (`doc/datasheet.rst`) holds the same run's full
table and plots.

In 02d9b89 the bank's VSS band on Metal5 starts 0.3 µm above the buffer's coupling
capacitors, and the VDD trunk's TopVia2 cuts lie only under its TopMetal2 (Design
failures, "Top's Metal5 space and TopVia2 cuts that signoff's DRC passed"). Against
the clean-clone CI run of 015175d in the same session, whose datasheet table equals
that of the run of 1b31125, each of the buffer's inputs has 0.38 fF less to VSS in the
extraction. On the extracted top the carrier is up to 0.0074 % of the design value
higher, and model_frequency moved by at most 0.012 %. keying_settle is 0.14 ns longer
with RANGE high (9.99 ns) and moved by at most 0.1 ns with RANGE low, and the bank
switch's lowest node voltage moved by at most 0.7 mV. Every other figure moved by at
most 0.31 % of itself, and every worst case stands where it stood.

The circuit and its benches are those of dad6030, in the compact layout: the control
in a die of its own size, the top re-floorplanned from 163.6 × 104 µm to
79.4 × 98.5 µm, and cut arrays in every transition of the tank and supply routes
(`doc/datasheet.rst`, "Layout"). The plates that bring LP and LN down over the core
added about 7 fF to each side and 4.7 fF across the tank, which took the carrier 0.6 to
0.7 % lower at tt and the range ratio 0.003 lower at every corner (extracted top,
clean-clone CI run of 616d5f9). The bank's fixed MIM was re-trimmed from 3 to 2 µm sides, which brought
the carrier back to -0.35 % with 38 nH and +1.47 % with 31 nH in the clean-clone CI run
of 98552de, against -0.24 and +1.57 % in the clean-clone CI run of 08615bd, whose
circuit and benches are those of dad6030, and the ratio to 1.119 to 1.175, against 1.120 to 1.176. The new extraction
numbers its devices in another order, so each mismatch sample draws other offsets: the
worst start-up margin moved from 2.86 to 2.84 (sample 51 of 100 in both runs), and
duty_mismatch_high from 53.82 to 52.91 %. keying_switch_node went from -0.056 to
-0.115 V, model_frequency from +0.71 to +0.94 % and output_low from -1.7 to -1.0 % of
VDD. Every row is met. The margin deck gained series elements that only
`make margin-routes` switches in.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| startup_margin | at least 1.5 | 2.84 | ss_hot, 31 nH, range 0, mismatch sample 51 of 100 | extracted top | met |
| startup_time | at most 500 ns | 43.1 ns | ss_hot, 31 nH, range 0 | extracted top | met |
| amplitude | at least 300 mV | 659 mV | ss_hot, 31 nH, range 0 | extracted top | met |
| range_ratio | 1.10 to 1.20 | 1.119 (greatest 1.175) | ff_cold, 38 nH | extracted top | met |
| supply_pushing | at most 3 % | 2.34 % | ss_cold, 38 nH, range 1 | extracted top | met |
| supply_power | at most 1.2 mW | 0.980 mW | tt, 31 nH, range 1 | extracted top | met |
| model_frequency | within ±2 % | +0.93 % (least -0.14 %) | ss_hot, 38 nH, range 1 | model, against the extracted top | met |
| phase_noise (stretch) | at most -110 dBc/Hz | -107.3 dBc/Hz (best -110.7) | ss_hot, 31 nH, range 1 | model, Leeson estimate | missed; gates nothing |
| carrier_frequency | within ±3 % | +1.47 % (38 nH: -0.34 %) | tt, 31 nH | extracted top | met |
| output_duty | 45 to 55 % | 52.7 % | ss_hot, 31 nH, range 1 | extracted top | met |
| logic_bench | 0 failures | 0 | tt | RTL | met |
| logic_routing | 0 violations | 0 | tt | routed netlist | met |
| logic_setup_slack | at least 0 ns | 5.166 ns | slow library, BANK_ON | routed netlist | met |
| logic_hold_slack | at least 0 ns | 0.180 ns | fast library, ENB | routed netlist | met |

The phase-noise estimate misses the stretch goal by up to 2.7 dB. It takes the noise
factor from the core's operating point (6.2 to 9.1 dB against the plan's 5 dB) and
the devices' flicker corner near 4 MHz as the 1/f³ corner, so it is a rough figure.
It leaves out the tail current's noise, which moves the carrier through the pairs'
capacitance, so it is no bound on the phase noise (`doc/model.rst`). In a scratch
run of the model bench at tt, 38 nH, range 0 on a copy with tail_mirror_units
planted (at 0834338, with the core, tail and bank extracted), the model's amplitude
fell from 790 to 589 mV, its carrier rose from 0.997 to 1.048 GHz and its
phase noise at 1 MHz rose from -109.7 to -109.0 dBc/Hz, with the model still within
0.1 % of the transistors.

The project adds rows of its own in `signoff/fantail.toml`, all on the same
circuit and run.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| idle_current | at most 1 µA at tt | 0.018 µA | tt, KEY low and high | met |
| power_up_current | at most 1 µA at tt | 0.019 µA | tt, supply ramped with EN open | met |
| power_up_no_pulse | class-E inverter outputs at least 90 % of their supply | 99.998 % | ss_cold, EN open, 2 µs supply ramp | met |
| switch_voltage | at most 1.5 V | 1.418 V | ff_cold, 38 nH, range 1 | met |
| switch_voltage_push | at most 1.5 V | 1.389 V | ss_cold, 31 nH, range 0 | met |
| device_stress | at most 1.5 V | 1.4539 V | ff_cold, 38 nH, range 0 | met |
| output_high (peak) | at least 90 % of VDD | 103.5 % | ff_cold, 31 nH, range 0 | met |
| output_low (trough) | at most 10 % of VDD | -1.0 % | ss_hot, 31 nH, range 1 | met |
| output_duty_n | 45 to 55 % | 52.54 % | ss_hot, 31 nH, range 1 | met |
| buffer_bias_settle | at most 100 ns from EN | 38.2 ns | ss_cold, 38 nH | met |
| buffer_bias_margin | at least 60 degrees | 85.8 | ss_cold, 31 nH, range 0 | met |
| duty_mismatch_low, _high | 45 to 55 %, 10 samples | 49.88 to 52.93 % | ss_cold and ss_hot, 31 nH | met |
| asymmetric_startup_time | at most 500 ns | 39.9 ns | ss_cold, 31 nH, seed coil's shunts | met |
| asymmetric_amplitude | at least 300 mV | 688 mV | ss_cold, 31 nH, seed coil's shunts | met |
| asymmetric_carrier | within ±3 % | +1.49 % | tt, 31 nH, seed coil's shunts | met |
| asymmetric_duty, _n | 45 to 55 % | 50.91 to 51.30 % | ss_cold, 38 nH, seed coil's shunts | met |

signoff checks no voltage across devices, so the project's stress bench
(`bench/stress.sp`) runs the extracted top at ff_cold, the highest supply, through the
enable edge, five KEY edges 20 ns apart and the disable edge, with both coils and RANGE
low. It records every node that a transistor touches, and `python3 -m fantail.stress`
reads the largest voltage across any two terminals of each of the top's 100
transistors and lists the five largest. In the same CI run (extracted top) the worst,
1.4539 V with 38 nH, is drain to source of the buffer's upper output PMOS on the OUTP
side (xp3_p, x109 in the extraction) 0.4 ns after EN falls, when the node between it
and the NOR's enable PMOS rises above the supply. The next are the pin keepers' NMOS,
1.432 V from drain to gate at the enable edge and at the first KEY edge. The two runs
took 59 s of single-thread time.

The tail's settling from the EN edge (tail_settle, at most 100 ns) is judged in the
tail's own configuration, where its bench reads the current through its own source:
24.7 ns at worst, at ss_cold, on the extracted tail in the same CI run.

The keying rows, also the project's own, hold at every corner with both coils and
RANGE low, and at tt with 38 nH and RANGE high, over a 40 Mbit/s pattern of 24
symbols whose edges put BANK_ON in each carrier octant for openings and closings apart,
on the extracted top, in the same CI run.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| keying_bit_errors | at most 0 | 0 | every case | met |
| keying_settle | at most 15 ns | 11.5 ns | ss_cold, 38 nH | met |
| keying_min_pulse | at least 40 % | 44.1 % | ss_hot, 31 nH | met |
| keying_switch_node | at least -0.3 V | -0.115 V | ss_hot, 38 nH | met |
| keying_switch_voltage | at most 1.5 V | 1.412 V | ff_cold, 38 nH | met |
| keying_amplitude | at least 300 mV | 573 mV | ss_cold, 31 nH | met |
| keying_power | at most 1.2 mW at tt | 0.971 mW | tt, 31 nH | met |

The planted faults were caught in the same run: ctrl_bank_hold gave 126 failures in
logic_bench and ctrl_key_or (KEY joined to RANGE by OR instead of XOR) 14. Each
cell's faults are caught in its own configuration (below).

### CI time

The compact top added no device to the whole circuit: the control's nine cells are
those of before, and its fewer fillers fold away in the merge (372 floating nets
folded in the top's extraction, against 895). In this session, on one 8-core machine
with nothing else running, the clean-clone CI run of the head e3a3c7a took 12.5
minutes, and a clean clone of dad6030 was then run with `make layout` and `signoff run
signoff/fantail.toml` for comparison. Single-thread time of the whole circuit's
benches, the sum of their run folders' spans from their file times:

| bench | runs | dad6030 | e3a3c7a |
|---|---|---|---|
| margin | 800 | 894 s | 928 s |
| tran | 20 | 853 s | 814 s |
| duty | 60 | 853 s | 792 s |
| keying | 9 | 814 s | 642 s |
| push | 16 | 463 s | 466 s |
| model | 16 | 441 s | 448 s |
| ratio | 8 | 137 s | 147 s |
| flow | 1 | 58 s | 42 s |
| loop, power_up, idle, logic | 15 | 25 s | 25 s |
| whole circuit | | 4,538 s | 4,303 s |

The whole circuit's rows took 596 and 567 s of wall time. In the CI run of e3a3c7a the
packages, `make layout` and the tests took about 84 s before them, and the seven
cells' configurations 97 s after. On two cores that projects to about 4,303 / 2 =
2,152 s plus those serial parts, some 2,330 s or 39 minutes, against CI's 120.

The whole circuit's benches were timed side by side in one session on one 8-core
machine with nothing else running, a clean clone of 15a5c26 first and then one of
each new head in turn, each with `make layout` and then `signoff run
signoff/fantail.toml`. A bench's single-thread
time is the sum of its run folders' spans from their file times, one ngspice thread a
run.

| bench | runs | 15a5c26 | 08615bd |
|---|---|---|---|
| keying | 9 | 2,421 s | 619 s |
| tran | 20 | 1,651 s | 773 s |
| duty | 60 | 1,576 s | 723 s |
| push | 16 | 1,339 s | 436 s |
| model | 16 | 1,100 s | 401 s |
| margin | 800 | 806 s | 855 s |
| ratio | 8 | 465 s | 139 s |
| flow | 1 | 47 s | 46 s |
| loop, power_up, idle, logic | 15 | 26 s | 23 s |
| whole circuit | | 9,429 s | 4,016 s (42.6 %) |

The whole circuit's rows took 1236 and 530 s of wall time. The cut comes from three
changes, each with the A/B of its step or window in the bench's deck. The transients
integrate by trapezoidal steps at reltol 1e-3, of at most 10 ps where a figure is
read from interpolated output edges (tran, duty) and 20 ps elsewhere (keying, push,
ratio and the model's kicked run), in place of gear steps at reltol 1e-4. The keying
pattern runs at 40 Mbit/s, 660 ns a run instead of 960, and the tran bench's measured
run is 220 ns instead of 300. The margin's sweep has 5 MHz points and its post reads
them without NumPy, but its 800 runs are bound by ngspice's start, about 0.7 s a run,
so they are now the largest bench. No run printed "timestep too small". Of the
heads between, 2ece851, with gear steps of 10 ps at reltol 1e-3, took 5,849 s (62 %),
and 71ea4b6, with trapezoidal steps of 20 ps in every bench, took 3,938 s, but it read
one duty sample 0.4 % high, so tran and duty went back to 10 ps.

On two cores the whole circuit would take about 4,016 / 2 = 2,008 s, plus the serial
parts, which are the tests and `make layout` (about 70 s), the cells' configurations
(about 160 s of single-thread time) and the faults, so about 40 minutes against CI's
120. The clean-clone CI run of 08615bd, held to two cores by taskset, took 37.0
minutes, which closes that projection.

The extracted top was timed first in the clean-clone CI run of f18e4a2, in which
every simulation finished and the whole circuit's benches took about 8,230 s, but the
keying post missed the bank's switch nodes under their flat names, so that run
failed. With the estimated route loads, the run of 81b017a had taken 22.1 minutes and
9,164 s for the whole circuit, so the top's flat extraction costs no more than the
six blocks' netlists that it replaces.

With the buffer, the keepers and the control extracted, the same benches first took
9,770 s, 9,974 s and 10,077 s in three clean-clone runs (d5a3001, eb2869d and
259d0ac; during the second, two 15 s runs of the control's bench ran beside it),
about 10,180 s in all with the cells' benches in the last. One duty run (ss_cold, 31
nH, range 0, sample 7) took 21.4 s on the schematics of 0ee581e and 22.9 s extracted
(mean of two scratch runs each, one after the other on an idle machine), so the
extracted netlists cost about 7 %. The push and ratio runs measured 40 periods from
55 ns in a 100 ns run. They now measure 20 periods in an 80 ns run, which moved
supply_pushing by at most 0.0006 and the range ratio by at most 2e-5 at every case,
and saved about 550 s against the run of 259d0ac. The duty runs were not cut,
because their duty still moves by 0.1 % between 40 and 60 ns at ss_cold (scratch
runs of six cases of the run of d5a3001, not kept). The margin bench's 800 short
runs took 863 to 1175 s over these runs, with no change to them, so the single-
thread total varies by several hundred seconds from run to run.

The control's own transient first had not finished after eleven minutes at tt. Its
881 filler cells each hold dummy poly and active that connect to nothing, and the
extraction ties each such net to ground through 1e15 ohm. The finger merge now folds
those nets into their neighbours' capacitance, and the control's own bench sets
rshunt=1e12 (Design failures, "Filler cells slowed the control's transient").

Two earlier changes brought CI from 26.4 minutes (the run of 0834338) to 20.1 (the
run of 0ee581e). The planted bank fault was caught by rerunning range_ratio at each
corner in turn, 240 s that more cores do not shorten. It is now caught by the bank's
own capacitance step (bank_step, 2 s). signoff starts the benches in the order of
their first rows, so the keying runs, the longest of all, started last, at 887 s in
the clean-clone CI run of 9edc533, and held the rows to 1403 s. Their rows now come
ahead of the other project rows, and the short duty runs fill the cores at the end.
The tran runs were cut earlier from 920 to 300 ns (now 220 ns) and their quiet runs from 420 to
200 ns, and push and ratio from 150 to 100 ns a run (now 80 ns). A larger max time
step was tried on ratio, push and keying with gear at reltol 1e-4, and moved the
carrier by 0.17 % and push_pct by 0.06, so those steps stayed until the trapezoidal
steps above.

The device-stress bench came in an earlier session, whose two clean-clone CI runs on its
machine, of 1b31125 and of a8ee86c (the same circuit and benches), took 4,800 and
4,315 s of single-thread time for the whole circuit (tran 1,008 and 826, margin 933
and 839, duty 815 and 830, keying 694 and 637, model 510 and 451, push 494 and 427,
ratio 190 and 149, stress 79 and 80, flow 47 and 46, the rest 30 and 30), and 12.0 and
12.5 minutes of wall time. The spread is the run-to-run variation noted above; the
stress bench's own share is 80 s. The cells' configurations took 138 s of
single-thread time in the second run. On two cores the larger total gives about
4,800 / 2 + 138 s + about 90 s of packages, layout and tests, about 44 minutes against
CI's 120. The figures above come from earlier sessions and are not compared with these.

In the session of 2026-12-25, on one 8-core machine with nothing else of the project
running, a clean-clone CI run of 015175d and then one of 02d9b89 each took 9.4 minutes
and gave SIGNOFF PASS. 02d9b89 (the top's fixes in the results above) added no device
to the whole circuit. The whole circuit's benches took 3,370 and 3,380 s of single-thread
time (tran 660 and 641, margin 629 and 697, duty 621 and 593, keying 528 and 533, push
360 and 352, model 344 and 328, ratio 117 and 124, stress 57 and 59, flow 34 and 34, the
rest 20 and 20) and 437 and 441 s of wall time. About
60 s of packages, layout and tests came before them, and the cells' configurations took
67 s of wall time after them, 89 and 96 s of it single-thread simulation. On two cores
the larger run gives about 3,380 / 2 = 1,690 s, plus those serial parts, some 32
minutes against CI's 120. Only these two runs are compared with each other here.

### Cells

The top and each of the six cells have their own configuration with DRC, LVS and rows
on the cell alone, and the top's abstract is checked against its layout. The figures
are from the clean-clone CI run of 98552de, on the extracted cells; those of the core,
tail, bank and buffer equal those of 052d724.

| cell | size | row | limit | worst figure (extracted) |
|---|---|---|---|---|
| fantail | 79.4 × 98.5 µm | top_startup_margin | at least 1.5 | 3.01 at ss_hot, 31 nH, range 0 |
| | | area | at most 8,000 µm² | 7,820.9 µm² |
| | | tank_route | at most 0.5 Ω | 0.374 Ω, LP and LN to the buffer |
| | | supply_route | at most 1 Ω | 0.912 Ω, VDD to the bank |
| fantail_core | 19.96 × 19.76 µm | core_conductance | at least 2.13 mS | 2.78 mS at ss_hot |
| fantail_tail | 45.12 × 11.1 µm | tail_current | 420 to 580 µA | 457 to 540 µA |
| | | tail_settle | at most 100 ns from EN | 24.7 ns at ss_cold |
| fantail_bank | 50.4 × 28.52 µm | bank_on_loss | at most 65 µS | 58.5 µS at ss_hot |
| | | bank_step | 130 to 250 fF | 168.4 fF at ff_cold to 208.6 fF at ss_cold |
| fantail_buf | 28.4 × 24.63 µm | buffer_duty_low, _high | 45 to 55 % | 49.83 % at ff_cold to 50.69 % at ss_hot |
| | | buffer_load | at most 40 µS | 20.3 µS at ss_cold |
| fantail_keep | 35.32 × 4.73 µm | keep_pin_max | at most 2 µA | 1.36 µA at ff_cold |
| | | keep_pin_min | at least 10 nA | 268 nA at ss_hot |
| fantail_ctrl | 18.24 × 87.78 µm | ctrl_delay | at most 1 ns | 0.65 ns at ss_cold |
| | | ctrl_levels | 0 errors | 0 |

The buffer's bench drives LP and LN with a 1 GHz sine of 300 mV differential peak,
the smallest amplitude that the specification allows, through 515 Ω a side (half the
31 nH tank's parallel loss) into the class-E loads, and reads its load across the
tank from an AC run. The keepers' bench holds each pin at VDD through 1 kΩ, and at
0.3 V. The control's bench drives EN, RANGE and KEY through 1 kΩ with 100 ps edges
through eight input states, with the tail, bank, buffer and keepers as its loads and
the drawn top's route loads on ENO, ENB and BANK_ON (30, 23 and 29 fF, the top's flat
extraction less the blocks' own), and checks ENO, ENB and BANK_ON in each state. The
compact top's longer logic routes raised those loads from 16, 6 and 0 fF, which took
ctrl_delay from 0.55 to 0.65 ns at ss_cold (extracted control, clean-clone CI runs of
616d5f9 and 98552de). The control's die has its own power grid (`flow/pdn.tcl`), Metal1 followpins
and one pair of 4 µm TopMetal1 straps that are the IP's supply trunks, and 22 rows of
34 sites, which leave room for the sequencer of the clean start and stop (about
600 µm² of cells) at under half the rows filled.

The top's margin bench is the whole circuit's, at every corner with both ranges and
coils and no mismatch. The tail's settling run drives EN through 1 kΩ with a 100 ps
edge, with the reference sink enabled by the same edge, as the whole circuit's start-up
bench does.

The layouts, as `make layout` renders them:

![whole IP](doc/fantail.png)

| core | tail | bank |
|---|---|---|
| ![core](doc/fantail_core.png) | ![tail](doc/fantail_tail.png) | ![bank](doc/fantail_bank.png) |

| buffer | pin keepers | control |
|---|---|---|
| ![buffer](doc/fantail_buf.png) | ![pin keepers](doc/fantail_keep.png) | ![control](doc/fantail_ctrl.png) |

In the same run each cell's planted fault was caught there: top_outputs_swapped (OUTP
taken from the buffer's left chain and OUTN from its right) by the top's LVS,
core_well_tap (the PMOS
pair's well left without its tie to TAIL) by LVS, tail_mirror_units with a tail
current of 274 to 324 µA, bank_mim_width (the switched MIMs drawn and netlisted with
11.6 µm sides) with a step of 75.1 to 94.3 fF, buf_keeper_via (the Via2 to one keeper
gate left out of the buffer's layout) by LVS, and buf_bias_short (the bias resistors
drawn and netlisted 6 µm long instead of 60 µm) with a buffer load of 52.6 to
71.3 µS. The keepers and the control have no fault of their own.

The start-up bench holds the tank quiet with a 50 Ω bench resistor until the 1 mV
seed, because the symmetric deck otherwise starts from round-off before the tail is
up (Design failures, "Round-off starts the tank before the seed"). The seed comes
once the tail node has settled within 1 %. Its pre-seed check reads the 10 ns before
the seed, and the kick of the enable edge is printed apart as edge_kick_mv. With the
seed coil's unequal shunt capacitances the same CI run gave 0.26 mV at the edge and
0.0022 mV before the seed at tt. The
crossings of the ranges beyond the locked corners are recorded in
`doc/crossings.rst`, where `make crossings` on the extracted core, tail and bank
spread the carrier from -4.1 % to +5.5 %.

## Use

    make          # the whole circuit at typical: frequency, amplitude, margin and power, both ranges and coils
    make check    # the tests: layout, pytest, then signoff run on every configuration in signoff/, whole

`make check` is the test command that CI runs (`.ci/run`): `make layout`, the pytest
tests, which read the top's abstract, then `signoff run` on every configuration in
`signoff/`. `make layout`
takes the control through the stock OpenROAD flow into `build/flow` (`flow/run.sh`,
which fails if `spice/fantail_ctrl.sp` is not that run's netlist), draws the core,
tail, bank, buffer and pin keepers, copies the control's final GDS into `build/gds`,
places and wires the six into the top with its route table
(`build/gds/fantail_routes.csv`), writes the top's abstract into `build/lef`,
renders `doc/fantail*.png` (generated files, made by the layout scripts), extracts
each cell and the top with `signoff extract` into `build/magic`, and merges parallel
fingers and folds the nets that touch only capacitors into `build/merged` (`python3
-m fantail.merge`). `make tables` writes the gm/ID tables under
`build/tables` and prints the core's stack budget. Outside CI, `make startup` and
`make mc` run the start-up transient at every corner and the margin over 100
mismatch samples at the slow corners, `make asymmetric` runs the start-up transient
at typical with the seed coil's unequal shunt capacitances, and `make crossings`
runs each block's shortest bench at the crossings of the ranges
(`bench/crossings.toml`). `make margin-routes` reruns the margin at ss_hot, 31 nH,
range 0 over its 100 samples with the route table's largest tank resistance in series
with each coil terminal and the largest VDD and VSS routes in the supplies.

`make model` runs the model bench at typical and prints the model's longer records
for each range and coil, the core's describing function and the phase-noise
estimate from 10 kHz to 10 MHz (`doc/model.rst`). `make logic` runs the control's
Icarus testbench into `build/logic`. `make flow` takes `rtl/fantail_ctrl.sv` through
the stock OpenROAD flow into `build/flow` and rewrites `spice/fantail_ctrl.sp` from
its final netlist (`python3 -m fantail.netlist`), which must then be committed. The
flow bench of CI runs the same script and fails if the committed netlist is not the
one that the flow makes, so the transistor-level benches always simulate the flow's
netlist. `make datasheet RUN="NAME"` remakes the datasheet's results table and plots
(`doc/datasheet_results.rst`, `doc/datasheet_*.png`) from the signoff run in
`build/signoff/fantail`, named NAME in every caption. It reruns the start-up case at
ss_cold for its waveform; the whole remake took 45 s for the run of 98552de.

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45, Magic, Netgen, KLayout's Python module in `$PYTHON_EXE`,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and
the IHP SG13G2 kit under `$PDK_ROOT`; the Python scripts use NumPy, and the
datasheet's plots Matplotlib. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows of the specification are open, the verdict is SIGNOFF OPEN,
and every open row and every part not built yet is listed with its reason in
`signoff/pending`, which CI prints.

## Pins

| pin | type | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -20 to 85 °C |
| IREF | current input | 20 µA sunk by the host, which turns its sink off while EN is low |
| EN | CMOS input, static | high runs the oscillator; low turns the tail off, holds OUTP and OUTN low and leaves only leakage; weak pull-down |
| RANGE | CMOS input, static | low selects range 0, high selects range 1; weak pull-down |
| KEY | CMOS input, keying data | high selects the other range while EN is high, 40 Mbit/s NRZ; weak pull-down |
| LP, LN | analog | tank nodes, wired to the off-core coil |
| OUTP, OUTN | CMOS outputs | complementary carrier, OUTP high while V(LP) > V(LN), each driving one class-E inverter |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `fantail.sp`, which wires them; `fantail_ctrl.sp` is generated from the flow's netlist |
| `layout/` | one KLayout script a drawn cell (core, tail, bank, buffer, pin keepers), placing the kit's PCells one at a time, `pcells.py`, which loads the kit's PCells for them, `plot.py`, which renders each cell's plot, one script that copies and renders the control's layout from the flow, `fantail.py`, which places and wires the six blocks into the top and writes its route table, and `abstract.py`, which writes a cell's LEF abstract from its GDS |
| `rtl/`, `tb/` | the control's SystemVerilog and its self-checking Icarus testbench |
| `flow/` | the stock OpenROAD flow's configuration, constraints, power grid, pin placement and run script for the control |
| `bench/` | ngspice testbenches (margin, tran, ratio, push, duty, loop, idle, power_up, keying, stress, and core, tail, bank, buffer, keep and ctrl for the cells' own configurations), their fixtures (coil, host bias sink, class-E load) and the crossings configuration |
| `fantail/` | Python: the model and its bench, the margin, loop-gain and keying measurements, the reader of ngspice raw files, the finger merge of extracted netlists, the flow netlist's conversion to SPICE, the route-resistance table and its bench, the device-stress reader, the datasheet generator (its command line, results table and plots), and the gm/ID tables and their reader |
| `signoff/` | the locked limits, the project's configurations (the whole circuit, the top and each drawn cell) and the pending list |
| `tests/` | pytest tests, with `tests/cases/` for their inputs and `tests/faults/` for planted faults |
| `doc/` | the datasheet, the model, the design review table, the failure log, the crossings and the plots |

The gm/ID tables come from `python3 -m fantail.tables`, which writes them under
`build/`. Three kinds of generated file are committed with their generators: the
layout plots (`make layout`), the control's SPICE netlist (`make flow`), and the
datasheet's results and route tables and plots (`make datasheet`).
