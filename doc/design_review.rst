Design review
=============

The plan was reviewed before design work by reviewers who took no part in it. The
table keeps each finding that held, with the fix adopted and the test or run that
covers it today. Findings S1 and S2 come from a second reading of the plan, L1 to
L5 from a review of the first whole circuit, read from its netlists and from
waveforms rerun at the slow corners, L6 to L9 from a review of the signed-off
circuit, K1 to K4 from a review of the plan of the keying mode, M1 to M3 from a
review of the keying mode as built, N1 to N6 from a review of the drawn IP and C1 to C6
from a review of the plan that followed it. Where no test covers a finding yet, the table says so,
and where a row of the specification is unmet, it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V, -20 °C the two pairs need more than 0.96 V of gate drive at
       250 µA each, so the tail falls into triode and its current moves with supply.
     - Serious
     - Pairs at g_m/I_D 14 to 14.5 (tt) with channels above minimum, PMOS well at TAIL. The
       gm/ID tables (``make tables``) show that no L up to 0.5 µm fits 0.96 V at ss_cold,
       and longer channels cost more tank capacitance than the range allows, so the tail
       runs at its knee there and that current is the budgeted one (395 µA in an
       operating point of the core and tail alone at ss_cold, schematic).
     - ``make tables`` and ``python3 -m fantail.stack``; the margin bench prints tail_ua
       and tail_vsd_v; amplitude and startup_margin at ss_cold.
   * - R2
     - Drive of 1.45 to 1.5 times the loss at ss_hot, 31 nH, leaves the amplitude near
       the limit.
     - Serious
     - Drive above 2.2 times the loss at ss_hot; tail 500 µA nominal.
     - startup_margin and amplitude at ss_hot.
   * - R3
     - Tank trimmed with the lossless 0.667 pF runs 2 % low.
     - Serious
     - Trim the total to L / (Rs² + ω²L²) = 0.644 pF on the typical transient.
     - carrier_frequency at tt for both coils; the margin test on an RLC with series
       resistance (``tests/test_margin.py``); model_frequency, whose coil admittance
       carries the series resistance, at every corner.
   * - R4
     - The 1 mV seed dies before the core has gain, and the tail turns on late.
     - Serious
     - The tran bench applies the seed when a quiet run shows the tail at 90 %, checks
       the tank under 0.1 mV before the seed, runs 900 ns and reads a flat last 100 ns.
       The design has gain long before the tail reaches 90 %, so the bench holds the
       tank quiet with 50 Ω across it until the seed (see the failure log). The check
       reads the 10 ns before the seed (L3).
     - startup_time at every corner; tran prints t_tail90_ns and pre_seed_mv.
   * - R5
     - An off bank switch biased at VDD is lifted above 1.5 V by the tank swing.
     - Serious
     - Switch nodes held at mid-supply by an rhigh divider while off. While EN is low
       the control holds the bank on, so the nodes rest at VSS and rise toward
       mid-supply with the tank's common mode after the enable edge (see the failure
       log, "Bank switch lifted past 1.5 V by the faster start-up").
     - Project rows switch_voltage (tran) and switch_voltage_push (push) at every corner.
   * - R6
     - The buffer drew about 0.3 mA with EN low.
     - Serious
     - EN opens a footer in every buffer stage and pulls the first stage to VDD.
     - Idle bench, project row idle_current at tt.
   * - R7
     - IREF undefined while disabled.
     - Serious
     - The host turns its sink off with EN; the bench sink is a gated NMOS mirror.
     - Idle bench.
   * - R8
     - CI time over budget with an enable edge in every transient.
     - Serious
     - Only the tran bench carries the enable edge; ratio and push start kicked and
       run 150 ns; the circuit fault aims at range_ratio.
     - The CI run's own time, recorded in the README.
   * - R9
     - A failed measure keeps its old value.
     - Minor
     - Every measure starts at an impossible value and the deck exits with an error
       if one keeps it.
     - Every bench deck; garbled-input tests of ``fantail.margin``. The model bench
       fails on a missing, repeated or non-finite figure in a deck's log, and
       ``tests/test_model.py`` feeds it missing, garbled and short block runs.
   * - R10
     - The control logic has no clock, so its slack rows read nothing.
     - Minor
     - Virtual clock and port delays in the flow's constraints.
     - ``flow/constraint.sdc`` sets a 10 ns virtual clock with 2 ns input and output
       delays; logic_setup_slack and logic_hold_slack at the slow and fast libraries.
       The power-up test of ``tb/fantail_ctrl_tb.sv`` starts with unknown inputs and
       releases them to the keepers (logic_bench).
   * - R11
     - An undriven EN floats and half-enables the tail.
     - Minor
     - Weak pull-downs on EN and RANGE.
     - Pull-downs in ``fantail_keep``. The power_up bench ramps the supply over 2 µs
       with EN and RANGE open; project rows power_up_current (tt) and
       power_up_no_pulse (every corner) hold the current and the class-E inverters'
       outputs. Faster ramps are not covered; the datasheet ("Enable and range")
       asks for EN driven low while the supply rises.
   * - R12
     - An EN glitch passes one pulse to the class-E driver.
     - Minor
     - EN and RANGE are specified static.
     - The pin table.
   * - R13
     - The buffer's gain at ss_cold is low and a stock NOR moves the duty.
     - Minor
     - Longer-channel first stage, NOR pull-up sized for equal edges.
     - output_duty and the project row output_duty_n at ss_cold.
   * - R14
     - The range ratio has about 0.015 of room at the top.
     - Minor
     - ΔC centred on 1.15.
     - range_ratio at every corner, on the extracted core, tail and bank. The
       clean-clone CI run of e80002f gave 1.122 to 1.181 over the locked corners, and
       ``signoff sim`` of the ratio bench at tt gave 1.145 (38 nH) and 1.153 (31 nH)
       on the extracted cells, so no re-centring was made. The compact top's plates over
       the core took the ratio 0.003 and the carrier 0.6 to 0.7 % lower (extracted top,
       clean-clone CI run of 616d5f9), and the fixed MIM was cut from 3 to 2 µm sides, which gave 1.119
       to 1.175 and a carrier of -0.35 and +1.47 % at tt (extracted top, clean-clone CI
       run of 98552de).
   * - S1
     - Margin and amplitude must hold on extracted transistors, but the benches run the
       schematics, so layout resistance in the pairs and bank is never counted.
     - Serious
     - Run every bench of the whole circuit with the extracted core, tail and bank in
       place, failing if a netlist is missing.
     - ``signoff/fantail.toml`` gives each drawn cell its layout, and the benches
       simulate its extraction with parallel fingers merged (``make layout``). The
       cells' own configurations hold DRC, LVS and one row each.
   * - S2
     - No measure shows that OUTP and OUTN reach CMOS levels, and OUTN is not measured.
     - Serious
     - The tran bench measures both outputs' steady-state levels and the duty of OUTN.
     - Project rows output_high (above 90 % of VDD), output_low (below 10 %) and
       output_duty_n at every corner.
   * - L1
     - The tail's enable switch sits between IREF and the gate filter near threshold at
       ss_cold and sets a time constant near 270 ns. The tail reaches 90 % 220 ns after
       EN, and the amplitude sags by 7 % as the gate recovers after start-up.
     - Serious
     - The pass device is removed, so only the 3.2 kΩ rppd sits in the filter path. With
       EN low both ends of the filter are pulled to VDD. The clean-clone CI run of
       e80002f gave 33.8 ns at ss_cold on the extracted tail.
     - Project row tail_settle (at most 100 ns from the enable edge) at every corner.
   * - L2
     - The carrier moves with the passives, from -4.5 % (fast MOS, wcs passives) to
       +6.9 % (slow MOS, bcs passives) with 31 nH in range 0.
     - Minor
     - None. carrier_frequency binds at tt, and the spread is a datasheet figure.
     - The crossing corners of ``make crossings``, recorded in ``doc/crossings.rst``.
   * - L3
     - With the seed coil's unequal shunt capacitances the tran bench stops on its
       pre-seed check and gives no figures.
     - Serious
     - The check reads the 10 ns before the seed, where the seed must dominate, still
       against 0.1 mV. The enable-edge kick is printed as edge_kick_mv.
     - Project rows asymmetric_startup_time, asymmetric_amplitude, asymmetric_duty and
       asymmetric_duty_n at tt and ss_cold, and asymmetric_carrier at tt.
   * - L4
     - One of 20 mismatch samples of the buffer alone gave a duty of 44.9 % at
       ss_cold, and no row judged the duty under mismatch.
     - Serious
     - None needed in the whole circuit, where the tank's swing is larger. The
       clean-clone CI run of e80002f gave 50.09 to 53.73 % over the samples on the
       extracted core, tail and bank. These rows pass on the landed buffer too, and
       the buffer-alone case at 0.3 V peak is not kept as a row.
     - Project rows duty_mismatch_low and duty_mismatch_high, 10 samples at ss_cold,
       ss_hot and ff_cold in both ranges with 31 nH, on the duty bench.
   * - L5
     - The buffer's first stages are self-biased through 195 kΩ, with neither their
       start-up nor the stability of that loop shown.
     - Minor
     - None needed. The clean-clone CI run of e80002f gave 38.1 ns and 98.9 degrees
       at worst, both at ss_cold. These rows pass on the landed buffer too.
     - Project rows buffer_bias_settle (quiet run of the tran bench, at most 100 ns
       from the enable edge) and buffer_bias_margin (loop bench, phase margin of at
       least 60 degrees from two current injections, ``fantail.loop``).
   * - L6
     - ``make`` on a fresh clone stops at its first bench, because the tran and margin
       benches simulate the extracted core, tail and bank and the target never draws
       them.
     - Minor
     - Every target that simulates depends on ``layout``.
     - ``make`` on a fresh clone of ac746d0
       ran the layout, the tran bench at tt and the margin bench at tt, and exited 0
       in 2 minutes 9 seconds.
   * - L7
     - With RANGE toggled every 200 ns while running, SP reached -0.57 V at ss_cold with
       38 nH when the bank opened at full swing (the review's own run of 02143de,
       extracted core, tail and bank).
     - Serious
     - See K1.
     - Project rows keying_switch_node and keying_switch_node_range_high.
   * - L8
     - BANK_OFF is buffered, routed and timed, and sets the tightest hold slack, but no
       block reads it.
     - Minor
     - Removed from the RTL, the flow's constraints and the netlist.
     - logic_bench and the flow rows on the control without it.
   * - L9
     - ``fantail.model`` imports ``fantail.modelbench``, which imports the model.
     - Minor
     - The model is a leaf. The command that prints a run's longer records is
       ``python3 -m fantail.modelbench --report RUN_FOLDER``, which ``make model``
       calls.
     - ``tests/test_model.py`` imports both modules; ``make model``.
   * - K1
     - Opening the bank at carrier phase θ0 takes a switch node from VSS to
       -kA(1 + abs(cos θ0)), and the feeds lift it with a time constant near 30 ns.
     - Serious
     - A NOR of BANK_ON and a delayed copy of it drives two NMOS followers from VDD,
       which lift SP and SN toward VDD - Vth while the switch still shorts them. The
       switch gate falls after the delay and ramps down over about 1 ns, so the switch
       lets go over several periods and freezes no differential charge. Weak
       pull-downs lower the nodes over a few ns at a closing (Design failures, from
       "Bank switch nodes below ground at a keyed opening" to "Runt pulses at
       closings").
     - Project rows keying_switch_node, keying_switch_voltage, keying_settle and
       keying_min_pulse at every corner with both coils, and their range-high rows at
       tt. The startup_margin, range_ratio and supply_power rows and the bank's own
       bank_on_loss row cover the bank's new loading.
   * - K2
     - A 50 ns symbol puts every KEY edge at about one carrier phase, so the keying
       rows would see one phase. The same holds for the 25 ns symbols of 40 Mbit/s.
     - Serious
     - The keying bench stops before each edge, reads the carrier's phase and moves the
       edge by less than a period so that BANK_ON crosses mid-supply in the centre of
       the first octant not yet hit, for openings and closings apart. Its measurement
       (``fantail.keying``) fails the run if an octant is empty.
     - The keying bench at every case; ``tests/test_keying.py`` plants an empty octant
       for openings and for closings.
   * - K3
     - An extracted top would delete what the benches and the model read. The benches
       read the tail current through rwire_tail and probe the bank's switch nodes,
       BANK_ON and the buffer's nodes, and a flat extraction has no instance names.
     - Serious
     - Fixed. The top cell labels every net that a bench probes (the bank's switch
       nodes and gate, the buffer's inputs and first-stage outputs, BANK_ON, TAIL, ENO
       and ENB), and signoff maps the benches' probes onto the flat names. The top has
       no element in the TAIL route, so tail_settle moved to the tail's own
       configuration, whose bench reads the current through its own source, and the
       start-up bench seeds once the tail node has settled within 1 %. The model reads
       the route loads from the top's extraction, and the top has its own
       configuration with DRC, LVS, its abstract and top_startup_margin.
     - Every bench of the whole circuit on the extracted top, and tail_settle in the
       tail's configuration, in the clean-clone CI run of 052d724. The keying post
       first missed the switch nodes under their flat names (run of f18e4a2) and now
       reads either name (``tests/test_keying.py``). No layout fault of the top aims
       at a bench row, so its labels are not exercised under a mismatch. The top's DRC
       passes in the clean-clone CI run of 02d9b89. The kit's deck, as signoff runs it,
       reported neither a Metal5 space under M5.e nor TopVia2 cuts with no TopMetal2,
       which 02d9b89 removed from the top (Design failures, "Top's Metal5 space and
       TopVia2 cuts that signoff's DRC passed"); no check of the project's stands in.
   * - K4
     - The keying bench adds about 2,000 s of single-thread time, and CI already took
       27.5 minutes of the 30 allowed.
     - Serious
     - The tran runs were cut from 920 to 300 ns and their quiet runs from 420 to 200
       ns, push and ratio from 150 to 100 ns a run, each on evidence that the figures
       settle well before the new windows. The clean-clone CI run of 0834338 still took
       26.4 minutes, with 240 s of serial faults (M3) and the keying runs, the longest
       of all, started last because signoff starts the benches in the order of their
       first rows. With the bank fault moved to the bank's own row and the keying rows
       placed ahead of the other project rows, the clean-clone CI run of 0ee581e took
       20.1 minutes, with single-thread times of keying 2182 s, tran 1519 s, push
       1530 s, duty 1226 s, model 1055 s, margin 872 s and ratio 539 s, 8,990 s in all.
       With every block extracted the benches took 9,770 to 10,077 s in three runs, and
       push and ratio were cut again to 20 periods in 80 ns, so the clean-clone CI run
       of 81b017a took 22.1 minutes and 9,164 s for the whole circuit. The extracted
       top was timed in the clean-clone CI run of f18e4a2 before its figures were
       taken (about 8,230 s for the whole circuit), and the clean-clone CI run of
       052d724 took 20.9 minutes, 8,559 s for the whole circuit and about 8,700 s in
       all.
     - The CI run's own time, recorded in the README.
   * - M1
     - Keyed at ss_cold with 38 nH, the carrier overshoots to 1.207 GHz after an
       opening and falls to 1.1865 GHz as the amplitude climbs from 0.72 to 0.90 V,
       because the pairs' capacitance follows the swing, the common mode and the tail
       current (keying run of the review of 0a8caf9, extracted core, tail and bank).
     - Minor
     - None yet. The same dependence sets supply_pushing and carries the tail
       current's noise into the phase noise, so it is to be measured first (the
       carrier's sensitivity to the amplitude and the tail current) before a lever is
       chosen.
     - keying_settle at every corner (11.5 ns of 15 in the clean-clone CI run of
       0ee581e, extracted core, tail and bank). The sensitivities are not measured
       yet.
   * - M2
     - The first output pulses after the enable edge are 34 to 35 % of the period
       (ss_cold and ff_cold), and a re-enable or a disable while KEY toggles gives
       pulses of 29 to 38 % (reruns of the tran bench and two decks outside CI in the
       review of 0a8caf9, extracted core, tail and bank).
     - Minor
     - None yet. No row binds pulses outside the keying pattern.
     - Nothing yet.
   * - M3
     - The faults run their corners one after another, and bank_mim_width reran
       range_ratio at about 60 s a corner, 240 s of CI's wall time in the clean-clone
       CI run of 0834338 that more cores do not shorten.
     - Minor
     - The bank's own configuration holds the small-signal capacitance step across the
       tank to 130 to 250 fF (bank_step), derived from the range ratio's window, and
       bank_mim_width is caught there.
     - bank_step at every corner; the fault bank_mim_width in the bank's configuration.
       The buffer's two faults are aimed the same way, at its LVS and at buffer_load
       (14 s for both in the clean-clone CI run of 81b017a).
   * - N1
     - The top of 15a5c26 was 163.6 × 104 µm (17,014 µm²), and the control's die,
       93.12 × 94.5 µm, was 51.7 % of it for 9 logic cells (71 µm²) among 881 fillers,
       because the platform's power ring and TopMetal straps set the die.
     - Serious
     - The control has its own power grid script (``flow/pdn.tcl``: Metal1 followpins and
       one pair of 4 µm TopMetal1 straps, no ring) and an 18.24 × 87.78 µm die of 22 rows
       (1,357 µm² of rows, room for a sequencer of about 600 µm² at half the rows). The
       top is re-floorplanned round the RF column with the control's straps as its supply
       trunks and the keepers on end at the right edge.
     - The top's area row (area, at most 8,000 µm²) in its own configuration: 7,820.9 µm²
       (79.4 × 98.5 µm) in the clean-clone CI run of 98552de.
       The flow's routing and slack rows.
   * - N2
     - Pins and obstructions over the core covered 4.3 % of Metal3, 1.8 % of Metal4,
       2.5 % of TopMetal1 and 9.8 % of TopMetal2, so a parent's router could run a net
       across LP, LN and the core.
     - Serious
     - The abstract obstructs every metal over the whole macro except the pins, which are
       the top's pin boxes at its edges; LP and LN are pins on their coil pads only.
     - ``tests/test_abstract.py``: points on a 1 µm grid over the core, the bank and both
       trunks must lie in an obstruction on every metal of the real top's abstract, and
       every point of the frame is pin or obstruction on every metal. signoff's lef check.
   * - N3
     - The extraction is capacitance only. The tank route was about 2.4 Ω a side, 3.5 Ω
       with the core's two-cut Via2 pairs, and VDD reached the tail through about 3.4 Ω.
       Held out at ss_hot, 31 nH, range 0, the margin fell from 2.86 to 2.72 over 100
       samples, and the amplitude from 659 to 618 mV with 3.5 Ω a side and 8.3 Ω in VDD.
     - Serious
     - Every transition of the tank route and the supply feeds is filled with cuts, the
       tank doubled on TopMetal1 under its TopMetal2 trunk, the supplies doubled on
       TopMetal2 over the control's straps. ``layout/fantail.py`` tabulates every route
       at the kit's worst-case sheet and via resistance and 85 °C (C6).
     - The top's rows tank_route (at most 0.5 Ω) and supply_route (at most 1 Ω): 0.374 Ω
       (LP and LN to the buffer) and 0.912 Ω (VDD to the bank) in the clean-clone CI run of 98552de,
       and the same in that of 02d9b89, whose bank VSS band has a narrower Metal5 sheet.
       ``make margin-routes`` reran the margin at ss_hot, 31 nH, range 0 with those
       resistances in series: 2.86 at worst over the 100 samples, against 2.88 with
       1 mΩ stand-ins on the same samples (extracted top, in the clean clone of 98552de
       after its CI run).
   * - N4
     - At ff_cold the buffer's input node reaches about 1.45 V at the enable edge, and
       signoff checks no voltage across devices; only the bank's switch is held by a row.
     - Serious
     - A device-stress bench over enable, keying and disable at ff_cold, planned with the
       clean start and stop.
     - device_stress, on the extracted top at ff_cold with both coils: 1.4539 V at worst
       in the clean-clone CI run of 02d9b89, drain to source of the buffer's OUTP-side
       output PMOS just after EN falls. No device at the buffer's input node is among
       the five largest, which end at 1.432 V. The bench takes the enable edge as the
       circuit has it now, with no clean start.
   * - N5
     - A clean clone of 15a5c26 took 43.0 minutes and 18,187 s of CPU on an 8-core
       machine of this project's kind that is slower per core, and 130.8 minutes when
       held to two cores, against CI's 120.
     - Serious
     - Transient benches by trapezoidal steps at reltol 1e-3 (10 ps where a figure is
       read from interpolated output edges, 20 ps elsewhere), keying at 40 Mbit/s with
       four-symbol runs for the settled periods, a 220 ns measured start-up run, and
       a lighter margin sweep and post, each with its A/B in the bench's deck. Every
       row judges as many values as before.
     - Side by side in one session, the whole circuit's single-thread time fell from
       9,429 s (15a5c26) to 4,016 s (08615bd), 42.6 %. The clean-clone CI run of
       08615bd held to two cores took 37.0 minutes.
   * - N6
     - With EN raised again after 180 ns low (38 nH), OUTP and OUTN both rise 0.6 ns after
       EN, to 1.00 V of 1.08 for about 220 ps at ss_cold and 0.64 V of 1.32 for about
       70 ps at ff_cold, before either chain carries the carrier.
     - Serious
     - Output gates of the clean start and stop, which hold each output low until it is
       released on its own low phase.
     - Nothing yet.
   * - C1
     - A flip-flop clocked by the carrier costs about 36 fJ a cycle at typical, so a
       carrier-clocked counter of twelve would add 0.56 mW and break supply_power and
       keying_power.
     - Serious
     - Nothing clocks every cycle but the two output gates; the release timer stops its
       own clock or needs none.
     - Nothing yet.
   * - C2
     - One gate changed from one carrier tap clips one of the two complementary outputs
       by its own delay (a first pulse of 30 % of the period at 1.3 GHz with the fast
       library).
     - Serious
     - A gate per output on its own chain's phase, changed only while that output is low,
       each with its own synchroniser.
     - Nothing yet.
   * - C3
     - Dropping ENO with EN stops the carrier tap before the gates close and cuts the
       last pulse.
     - Serious
     - ENO is EN or a run flag that clears on the carrier after both gates have closed.
     - Nothing yet.
   * - C4
     - ``flow/timing.tcl`` reads paths to the outputs only, so register-to-register,
       clock-gating, recovery, removal and pulse-width checks of a sequencer would pass
       unread.
     - Serious
     - Every path group and those checks, a failure with no register-to-register path,
       the carrier phases as clocks at the fastest carrier, and EN's release declared
       asynchronous.
     - Nothing yet.
   * - C5
     - One start per case reaches only push, ratio and duty, and saves at most about
       2,400 s, because in range 1 a supply step moves the bank's mid-supply node,
       which the switch nodes follow over about 30 ns, and keying and tran hold 42 %
       of the time.
     - Serious
     - The target was set at 60 % of 15a5c26's single-thread time, with levers on
       keying and tran, and fresh starts kept where a step settles slower. In range 0
       the carrier came within 30 ppm of its settled value 40 ns after a supply step
       against about 47 ns after a kick (ss_cold and ff_cold, 38 nH, scratch reruns of
       the push run folders of the side-by-side run of 15a5c26 with the supply stepped),
       which would save under a tenth of a push run, so push keeps a fresh kick for each
       supply.
     - The push deck's comment, and the side-by-side times under N5. The sequencer's
       device count is not stated yet, because it is not built.
   * - C6
     - The first resistance estimate used the kit's typical values, while the margin's
       worst cases run at res wcs.
     - Minor
     - The route table takes the maximum sheet and via resistances of the kit's process
       specification at 85 °C, with the metals' temperature coefficients and, for the
       cuts, which have none given, TopMetal2's 3800 ppm/K.
     - ``tests/test_routes.py`` checks the table's arithmetic against a hand-worked route,
       and the route rows read the table that ``make layout`` writes.
