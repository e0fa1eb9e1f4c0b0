Design failures
===============

Each failure met while building the design, with its cause and the fix adopted.
Each figure names the run that gave it. The figures before the layout come from
schematic simulations, and the later ones from the whole circuit with the extracted
core, tail and bank, as each note says. Runs named as a block's own bench were scratch runs of that block alone,
which are not kept in the repository.

Core stack does not fit at ss_cold
----------------------------------
The gm/ID tables show that V_GS,n + V_SG,p at 250 µA each exceeds the 0.96 V
budget at ss, 1.08 V, -20 °C for every channel up to 0.5 µm at g_m/I_D 14 to 16.
Only channels of 0.75 µm and more fit, and those pairs load the tank with far more
capacitance than the range allows. The pairs were sized for capacitance first
(NMOS 0.4 µm, PMOS 0.18 µm), so the tail runs at its knee at ss_cold with about
0.12 V across it, and the current there (near 400 µA in the margin bench) is the
budgeted one.

First core sizing overloaded the tank
-------------------------------------
Pairs sized for g_m/I_D 15 at ss_cold with 0.5 µm channels gave 826 fF of
differential capacitance at tt in an AC run of the pairs alone, against a budget
near 300 fF. The PMOS channel was cut to 0.18 µm and both widths were taken from a
sweep of capacitance against tail current at ss_cold.

Large-signal tank capacitance above the plan
--------------------------------------------
With the bank's first sizes (117 fF fixed, 331 fF switched per side), the typical
kicked run gave 0.936 GHz in range 0 with 38 nH and a range ratio of 1.099. The
pairs' large-signal capacitance is well above their small-signal value, and the
switched step seen in the transient is about 20 % below the AC figure. The pairs
were narrowed by 10 %, the fixed MIM cut to 13.5 fF and the switched MIMs raised
to 413 fF each, which gave 0.998 GHz and a ratio of 1.148 in the same run.

Round-off starts the tank before the seed
-----------------------------------------
The tran bench found the tank at 0.73 V differential before the seed. The deck is
symmetric, so only round-off (about 1e-14 V) excites the differential mode, but
once the tail passes about a quarter of its current the tank grows with a time
constant near 0.7 ns, and a 22 ns gate filter left 40 ns between that point and
the tail's 90 %. The filter was cut to 6 ns (3.2 kΩ), which was not enough on its
own. Leaving the step to truncation-error control (200 ps cap) kept the tank quiet
in one version of the circuit and not in the next, because it relies on numerical
damping. The bench now holds the tank quiet with 50 Ω across LP and LN until the
seed, and releases it over the 10 ps before the seed. The pre-seed check still
runs; with the resistor in place it reads about 0.012 mV at tt, so it no longer
shows whether the design itself would start early from an asymmetry. The quiet
run that finds the tail's 90 % point carries the same resistor throughout.

Seed time lost on reset
-----------------------
The tran bench first kept the seed time in a vector, which ngspice drops with the
plot when the circuit is reset, so the pre-seed measure had no window. The time is
now held in a control variable.

Bank bias too slow after enable
-------------------------------
With the bank off and EN low the switch nodes rest at VDD, and the first divider
(2 × 130 kΩ with 162 kΩ feeds) took about 135 ns to reach mid-supply. A tank at
full swing within 40 ns of EN takes a switch node to 1.47 V at ff_cold in a
standalone bank run, close to the 1.5 V limit, and the core reaches full swing in
about 50 ns. The divider was cut to 2 × 30 kΩ and the feeds to 40 kΩ, which settle
in about 20 ns by hand estimate, for an estimated 12 µS more tank loss while the
bank is off. The whole-circuit tran bench then gave at most 1.438 V across the
switch at ff_cold (schematic, the CI run named in the README).

Bank step too large at first
----------------------------
The first switched MIMs (15.1 µm sides) gave 163.6 fF at tt in the AC run of the
bank alone, against 157 fF, because the off residue is only about 8 fF. They were
cut to 14.8 µm before the whole-circuit trim above.

Subthreshold steps in the gm/ID tables
--------------------------------------
The first tables showed a step in the PMOS current at ss_cold near 0.12 V of gate
drive, which made g_m/I_D non-monotonic. The default absolute current tolerance of
1 pA is coarse against currents of 10 pA there. The table decks set
``abstol=1e-15``.

Output level check tripped by undershoot
----------------------------------------
The first output-level check in the tran bench treated any negative value as a
failed measure, and the outputs undershoot VSS by a few millivolts. The impossible
starting values are now far outside the rails.

Buffer keeper held the first stages apart
-----------------------------------------
The weak cross-coupled keeper first sat on the self-biased first-stage outputs. At
ss_cold it held them apart and the outputs missed edges (duty 56.7 % and 47.5 % in
the buffer's own bench). The keeper was moved to the second-stage outputs, which
rest low when EN is low, so it takes a PMOS header on ENB instead of a footer.

Unequal output edges
--------------------
The first output NOR had a weak pull-up and gave 128 ps rising against 72 ps
falling into the sg13g2_inv_8 load at tt. The NOR was resized to 1 µm against two
5 µm PMOS in series, and the second stage was resized to bring the duty back to
50 %.

Buffer input capacitance over budget at ff_cold
-----------------------------------------------
The first coupling MIM (8 µm sides) gave 15.6 fF differential at ff_cold, most of
it the first stage's Miller capacitance. The MIM was cut to 6 µm sides and the
bias resistor lengthened, which gives 13.2 fF at ff_cold.

Buffer duty spread with mismatch
--------------------------------
In 20 fixed-seed mismatch samples at ss_cold with 0.3 V peak at 1.3 GHz, the first
sizes gave a duty sigma of 5.0 %, with samples from 34 to 57 %. Runs with mismatch
on one group of devices at a time showed the small second stage dominating. The
second stage was doubled and the first stage moved to 2 µm and 4 µm at 0.2 µm,
which gave a sigma of 1.86 % (44.9 to 53.3 %), one sample still under 45 %. In the
whole circuit the tank drives the buffer with about 0.34 V peak on each side, and
20 fixed-seed samples of the kicked duty bench at ss_cold, 31 nH, range 0 gave
49.97 to 52.07 % for the two outputs (schematic, before the layout). The rows
duty_mismatch_low and duty_mismatch_high now judge both outputs over 10 samples at
ss_cold, ss_hot and ff_cold in both ranges, so the buffer was left as it is.

Asymmetric coil kicks the tank at the enable edge
-------------------------------------------------
The start-up transient was run at tt with the seed coil's unequal shunt
capacitances (0.163 pF and 0.10 pF) in place of the symmetric 0.13 pF. The
common-mode step at the enable edge converts to 0.37 mV across the tank, even with
the 50 Ω bench resistor holding it, and the bench stopped on its 0.1 mV pre-seed
check, which then looked at the whole time from 1 ns to the seed. A waveform of the
same case (schematic, tt, 38 nH) shows the kick at 20.2 ns, down to 0.03 mV by
22 ns and to 1 µV in the last 2 ns before the seed at 51.7 ns. The kick comes from
the buffer's first-stage inputs, which rest at VDD while EN is low and drop to
their bias point through the coupling MIMs, so it belongs to the enable edge and
not to the seed. The check now reads the 10 ns before the seed, still against
0.1 mV, and the bench prints the whole-window figure as edge_kick_mv. With the
seed coil the tt runs then gave 0.0066 mV before the seed, 0.37 mV at the edge,
start-up in 36.5 ns and 697 mV with 31 nH (``signoff sim`` of the tran bench at
tt, schematic). The case is kept as the asymmetric rows at tt and ss_cold.

Tail enable switch set the filter's time constant
-------------------------------------------------
The PMOS pass device between IREF and the tail's gate filter had both ends near
0.54 V at ss_cold with its gate at 0 V, so it ran near threshold and set a time
constant near 270 ns against the 1.8 pF tail gate. The review of the landed circuit
read a tail 90 % time of 220 ns at ss_cold. The pass device was removed. With EN
low the two pull-ups hold both ends of the rppd filter at VDD and the host sink is
off, so nothing is lost. The tran bench's quiet run then gave 34.5 ns at ss_cold
(``signoff sim`` of the tran bench at ss_cold, schematic), and 33.8 ns on the
extracted tail in the clean-clone CI run of e80002f, with no overshoot in the tail
current at ss_cold or ff_cold. The row tail_settle holds it to 100 ns at every
corner.

Bank switch lifted past 1.5 V by the faster start-up
----------------------------------------------------
Once the tail settled in 35 ns at ss_cold, the tank reached full swing before the
bank's bias divider had pulled the switch nodes down from VDD, where they rested
with EN low in range 1. The tran bench gave 1.537 V across the switch at ss_cold,
38 nH, range 1 (``signoff sim`` of the tran bench at ss_cold, schematic). The control now holds BANK_ON high while EN is low
(a NAND of RANGE and EN), so the switch is on and its nodes rest at VSS. After the
enable edge the tank's common-mode rise lifts them through the MIMs toward
mid-supply while the divider settles them there. A rerun of that case with the
change gave 1.095 V, with the nodes between -0.1 V at the edge and 1.02 V in steady
state (schematic). On the extracted bank the clean-clone CI run of e80002f gave at
most 1.361 V, and a rerun of its ff_cold, 38 nH, range 1 case with saved waveforms
showed the nodes dipping to -0.14 V at the enable edge, as BANK_ON falls, and
swinging from 0.26 to 1.15 V in steady state.

Bank switch loss over budget at ss_hot
--------------------------------------
The bank's own bench gave 73.4 µS of loss across the tank at 1.0 GHz with the
switch on at ss_hot (``signoff sim`` of the bank bench, schematic, 24 µm switch),
over the 65 µS budget. The switch was widened to 30 µm, which gave 57.9 µS on the
schematic in the same bench and 58.3 µS on the extracted layout in the clean-clone
CI run of e80002f, for 1.7 fF more off-state residue at tt (schematic).

Core cross-coupling doubled the LP-LN capacitance
-------------------------------------------------
The first core layout ran both gate tracks side by side across the full width of
the pairs and gave 19 fF between LP and LN in its ``signoff extract`` netlist. The
gates were rerouted so that each net has one full-width drain track and one
full-width gate track, which gave 9.5 fF in the same extraction of the final
layout.

Extracted fingers tripled the transient time
--------------------------------------------
Magic writes each finger of a drawn transistor as a device of its own, 52 in the
core and 56 in the tail, and the ratio bench took 2 min 55 s at tt against 1 min 2 s
on the schematic (``signoff sim`` of the ratio bench at tt, extracted and schematic). Merging the fingers into one device of ng fingers changed the
circuit, because the kit's model gives a device of several fingers less fringe and
overlap capacitance when pre_layout is 0. A scratch AC run of the extracted core
alone at tt, with TAIL at 0.87 V and LP and LN at 0.38 V, gave 280.4 fF across LP and LN finger by finger and 235.0 fF merged that way. The
netlist that the whole-circuit benches simulate now merges the fingers of each
transistor into one device with m equal to their count (``python3 -m
fantail.merge``), which gave 280.4 fF and the same conductance as the fingers in
that run, and the same range ratio of 1.1449 and 1.1529 at tt in 1 min 11 s
(``signoff sim`` of the ratio bench at tt, extracted). The kit draws the
threshold mismatch of such a device once with a sigma scaled by 1/sqrt(m), as for m
fingers, and its width mismatch once for all m fingers, which overstates that term.

Tail current probe lost in the extracted tail
---------------------------------------------
The tran and margin benches read the tail current from the tail transistor's own
drain current, and the extracted tail has 50 renumbered fingers in its place. The
route from the tail to the core was then an estimated wire of 0.5 Ω in
``spice/fantail.sp``, and the benches read the current through it. The drawn top has
no element in that route, so the tail's settling is now judged in the tail's own
configuration and the start-up bench reads the tail node's voltage instead.

Bank layout script refused a smaller switched MIM
-------------------------------------------------
The range fault first set the switched MIMs' side to 6.6 µm in both the netlist and
``layout/fantail_bank.py``. The script places the fixed MIM 10 µm above the switched
MIMs' lower edge, so with 6.6 µm sides its plates no longer reached the LP and LN
plates, and ``signoff extract`` refused the layout, which is no catch. The fault now
uses 11.6 µm sides, one mistyped digit, which the script draws and LVS matches, and
the clean-clone CI run of e80002f reported it caught by range_ratio. The script
still cannot draw switched MIMs smaller than about 10 µm.

Control core too small for the platform's power grid
----------------------------------------------------
The first floorplan of the control gave a 25 µm square core inside the platform's
17.5 µm ring margin, and the stock flow stopped at the power grid (PDN-0185),
because the platform places TopMetal1 and TopMetal2 straps 13.6 µm into the core
and needs about 54 µm for them in each direction. The core is now 57.6 µm by
56.7 µm in a die of 93.1 µm by 94.5 µm, which holds the eight cells of the
control with room to spare.

Synthesis of the control ran without a clock period
---------------------------------------------------
The platform reads the period that it hands to ABC from a line ``set clk_period``
or a ``-period`` followed by a number in the SDC, and the first constraint file
gave the period through a variable of another name, so the period file was empty.
The SDC now sets ``clk_period``. The final netlist was the same either way.

Model ran high in range 1
-------------------------
The first model balanced only the fundamental: the core's describing function
against the tank's admittance. Against the model bench's own kicked transients it
read 0.1 to 0.7 % high in range 0 and 1.2 to 2.1 % high in range 1, and missed the
2 % row at ff_cold, 38 nH, range 1 (scratch runs of the model bench at ss_cold and
ff_cold, on the extracted core, tail and bank). The bank was ruled out with a drive of the bank alone in range 1 at
ss_cold, whose capacitance stayed at 34.6 fF from 20 mV to 1.2 V. A Fourier
analysis of the transistor transient at ss_cold, 38 nH, range 1 gave a third
harmonic of 10 % of the fundamental across the tank. Range 1 has the least
capacitance, so it shunts the core's harmonic currents least, and their reactive
power pulls the carrier down by about 1.3 % (Groszkowski). The model now reads the
core's third and fifth harmonic currents from the same drive runs and balances
their reactive power in the tank, which gave -0.46 to +0.63 % over the four
corners in the same scratch runs.

The flow's port buffers slow every transient
--------------------------------------------
The stock flow buffers every port of the control, so its final netlist holds eight
cells where the hand netlist held four, and a kicked run of the ratio bench at tt
with 38 nH, on the extracted core, tail and bank, took 81 s against 66 s with the
hand netlist (run side by side on an otherwise idle machine). The whole-circuit benches took about half as long again in the
clean-clone CI run of 266e4e6 as in that of 0312ab1, which put CI at 29.6 minutes.
The flow was then run with DONT_BUFFER_PORTS set. Its netlist then left ENO and
BANK_OFF as plain wires to EN and RANGE, which would drive the tail, bank and
buffer enables through the host's 1 kΩ pins, with a hold slack of exactly 0 ns.
The port buffers were kept, and the model bench was shortened instead (14 drive
amplitudes instead of 19, a 100 ns transient instead of 150 ns), which left its
figures within 0.001 % in scratch runs at the four corners.

Bank switch nodes below ground at a keyed opening
-------------------------------------------------
The bank holds SP and SN at VSS while it is on. When the switch opens at carrier
phase θ0 the MIMs keep their charge, so a switch node follows its tank node from
VSS and reaches -kA(1 + abs(cos θ0)). A short keyed deck with the signed-off bank gave
-0.41 to -0.55 V at one opening each at tt, ss_cold, ss_hot and ff_cold with 38 nH,
which forward-biases the switch's drain junctions. The feeds bring the nodes up to
mid-supply only with a time constant near 30 ns. The bank now lifts the common mode
of SP and SN through two NMOS followers from VDD while the switch still shorts
them, and the switch gate falls only after a delay. The followers stop by
themselves near VDD - Vth, so the swing appears on nodes near mid-supply (scratch
runs of a short keyed deck on schematics, not kept).

Slow precharge and a long lossy window
--------------------------------------
The first followers (2 µm) and a delay of about 12 ns at ss_cold, 38 nH, kept the
switch half on for most of that time. The tank lost amplitude through it, the
carrier overshot to 1.31 GHz against 1.20 GHz settled, and the settling took 14 ns
of the 15 ns allowed. The followers were widened to 8 µm, which lifts the nodes in
about 0.5 ns, and the delay was cut to about 1.2 ns at ss_cold (scratch runs of a
short keyed deck on schematics at tt, ss_cold, ss_hot and ff_cold, not kept).

Switch nodes past 1.5 V at ff_cold
----------------------------------
With the fast followers and a gate that fell in about 50 ps, an opening near a
carrier peak at ff_cold froze the tank's differential charge on SP and SN. One node
then sat near 1.0 V and swung to 1.52 V once the range-1 amplitude built up, and the
other, in a variant with the followers of the next note, to -0.18 V. The gate's pull-down is now a long NMOS (0.3 by 1 µm), so the
gate ramps down over about 1 ns and the switch lets go over several carrier
periods. The nodes then stayed between -0.08 and 1.23 V at ff_cold, 38 nH, at every
opening phase tried (scratch runs of a short keyed deck on schematics, not kept).

Runt pulses at closings
-----------------------
The followers' drains first sat on an inverter of BANK_ON. At a closing that node
went to VSS before the gate rose, so the followers pulled SP and SN down with the
switch in about 0.5 ns. The step coupled through the MIMs into the common mode of
LP and LN, which the buffer's single-ended chains read as signal, and OUTP gave a
290 ps pulse at ss_cold, 31 nH (39.4 % of the shorter period, against 40 %). With
a weak pull-down on that node instead, the rising gate lifted it to 1.65 V at
ff_cold. The followers' drains now sit on VDD and their gates on a NOR of BANK_ON
and the delay node, which is high only during the opening window, and the
pull-downs were narrowed from 0.5 to 0.3 µm, so a closing lowers the common mode
over a few ns. The shortest pulse at a closing was then 349 ps in the same case
(scratch runs of a short keyed deck on schematics, not kept).

Keying bench missed octants
---------------------------
The keying deck aims each KEY edge at the centre of a carrier octant, measured at
BANK_ON. Its first version left an octant empty in five of eight cases. The first
edge's lag from the source to BANK_ON is a guess, so that edge lands anywhere, and
the deck counted it in the octant of its own estimate, which took the period from
before the edge. An edge near a zero crossing was also counted in the wrong octant,
because meas misses a crossing in the first step after its from time. Each edge now
aims at the first octant of its direction not yet hit, and the deck reads the phase
between the rising zero crossings around BANK_ON exactly as the bench's Python
measurement does, starting each search a quarter period clear of a crossing.

Control net extracted as ground
-------------------------------
The first extraction of the routed control kept BANK_ON high whatever KEY did. The
flow's netlist names the XOR's output ``_0_``, and the sign-off extraction strips the
leading and trailing underscores from a schematic name, so that net came out as node
0 and the NAND's input was grounded. LVS still matched. The control's SPICE netlist
now gives every inner net that starts with an underscore a leading n (``n_0_``), and the
control's own bench checks BANK_ON's level in each input state. This is a fault of
the sign-off tool, which the project does not change; it is recorded here because no
row fails under it any more.

Filler cells slowed the control's transient
-------------------------------------------
Each of the 881 filler cells of the routed control holds dummy poly and active that
connect to nothing. The extraction ties each such net to ground through 1e15 ohm,
and a 30 ns transient of the control with its loads had not ended after eleven
minutes at tt. With the fix below it takes 14 s (scratch runs of the control's bench
on the extracted control of d5a3001). The control's bench sets rshunt=1e12, which draws 1 pA at 1 V from
each node. For the whole-circuit benches, python3 -m fantail.merge folds every net
that touches only capacitors into the nets around it by eliminating it from the
capacitance matrix, which keeps the capacitance between the remaining nets exact.
The same step folds five such nets of the bank and one of the tail.

Bias resistor segments too close
--------------------------------
The buffer's 60 µm bias resistors are drawn as four straight 15 µm rhigh segments
in series, which the PCell links at alternate ends. At a segment pitch of 1.0 µm the
sign-off DRC of the first layout found 78 spacing errors between the segments' own
implant, EXTBlock and SalBlock shapes (pSD.b, EXTB.b, EXTB.c and Sal.b), because
each segment carries a SalBlock 0.9 µm wide and the rule asks 0.42 µm between them.
The pitch was raised to 1.4 µm, which widens the cell by 2.4 µm.

Two layout scripts at once broke the kit's PCells
-------------------------------------------------
In the clean-clone CI run of eb2869d the buffer's two planted faults were built at the
same time, and one build stopped with via_stack_code.py not found, so buf_bias_short
gave no catch and CI failed. The kit's PCell library writes each module it
preprocesses to a fixed name in the temp folder and deletes it once loaded, so one
script deleted the other's file. The run of d5a3001 had passed with the same files.
layout/pcells.py, which every layout script imports to load the library, now gives
each run a temp folder of its own and removes it at exit. Two runs of the buffer's configuration then caught both faults.

Bank enable pad out of reach from the top
-----------------------------------------
The bank's EN gate pad lay under the Metal2 run that takes the right-hand bias
ground to the rail, and Metal1 round the pad left no room for a cut or a stub, so the
top could not reach EN at all (found while routing the top at f18e4a2). The Metal2
run now steps 0.6 µm down past the pad, and the top drops a Via1 and a Metal2 stub on
it. The bank's DRC, LVS and rows were run again on the moved run, and bank_mim_width
is still caught.

A keeper rail shorted VDD to VSS under the control's ring
---------------------------------------------------------
The first top took the keepers' VSS rail up to TopMetal2 and across the control's top
edge, where the control's ring carries VDD on TopMetal2, so the top's LVS found VDD
and VSS as one net with the substrate. The rail now climbs only to TopMetal1 and
joins the ring's right-hand VSS stripe under the TopMetal2.

Magic's own extraction of the top slowed its margin runs sixty-fold
-------------------------------------------------------------------
The top's configuration first simulated Magic's extraction, in which the control's
881 filler cells leave 895 nets tied to ground through 1e15 ohm. Its 16 margin runs
took 426 s against 7 s on the merged netlist, in which those nets are folded (scratch
runs of the top's configuration on the working tree of f18e4a2). The configuration
now simulates the merged netlist. With that entry set, `signoff extract` hands back
the merged netlist itself, and the finger merge refused it, because its lines already
carry m. `make layout` therefore extracts the top with the entry cleared
(`-D merged=`).

Keying measurement missed the switch nodes on the extracted top
---------------------------------------------------------------
signoff renames a deck's probes of the flat top (``v(xdut.xbank.sp)`` becomes
``v(xdut.xbank_sp)``), but not the names that a post script looks for in the raw
file, so every keying run of the clean-clone CI run of f18e4a2 simulated in full and
then failed in ``fantail.keying`` on missing vectors. The measurement now takes each
probe under either name, with a test.

Duty read from 20 ps trapezoidal steps
--------------------------------------
With trapezoidal steps of up to 20 ps in every transient bench (the side-by-side run of
71ea4b6), duty_mismatch_high read 52.94 % at ss_cold, 31 nH, range 1, sample 10,
against 52.53 % with steps of 10 ps and 52.54 % with gear steps of 2.5 ps at reltol
1e-4 (scratch reruns of that run folder). Each duty comes from two pairs of output
edges, and a 20 ps step can leave a crossing interpolated on the wrong part of an edge
that lasts about as long. The tran and duty benches went back to 10 ps, under which
halving the step moves every duty by under 0.01 %. The same comparison showed that
the gear steps of up to 20 ps in the tran bench before it read the carrier about 0.1 %
low.

Supply feeds loaded LN alone
----------------------------
In the first re-floorplan of the compact IP, the supply feeds ran from each block to the
pocket right of the column, under and beside LN's trunk and nowhere near LP's. The model
bench refused the extracted top (``signoff sim`` of the model bench at tt on the working
tree of dad6030, extracted top): the route loads came out at 15.7 fF on LP and 23.4 fF on LN, against
its 5 % plus 0.1 fF. The bands of Metal2 to Metal5 that cross under LN now have twins of
the same extent under LP, the TopMetal1 that doubled the trunks between the blocks was
taken out, and the VDD feeds' risers keep 7 µm off LN's trunk. The loads are now
15.0 and 15.8 fF.

Control's merged netlist fell under half of Magic's capacitance
---------------------------------------------------------------
In its own 18.24 × 87.78 µm die, the control's merged netlist held 67.5 fF of wiring
against the 140 fF that Magic finds, and signoff refused it for the model bench (the
whole circuit's run on the working tree of dad6030). The merge folds the filler cells'
floating dummies into series combinations, which hold less summed capacitance than the
lines they replace; the old die's ring and straps had kept the share above half. No
bench of the whole circuit simulates the control alone, so its configuration there now
takes signoff's own extraction, and the top's merged extraction still folds the fillers.

Micro-ohm series resistors stalled the margin's operating point
---------------------------------------------------------------
The route resistances were first added to the margin deck for good, at 1 µΩ unless
``make margin-routes`` set them. In the first clean-clone CI run of the compact top
(4b8dcb3, stopped), two mismatch samples at ss_cold (31 and 38 nH, range 0, sample 100)
were still in their operating point after 14 minutes, against under a second a run. A
conductance of 10^6 S beside the kit's gmin left the matrix ill-conditioned. The
elements now stand in an ``.if`` branch that only non-zero resistances take, and the
branch that CI runs wires the circuit as before.

Mirrored band shorted ENO and ENB to VSS
----------------------------------------
The bank's VSS band under LP's trunk was first placed at ``AXIS - x`` rather than
``2 * AXIS - x``, so it ran to the cell's left edge across the logic spines, and its
Via3 array joined them. The top's LVS found ENO and ENB merged into VSS (working tree
of dad6030, before the first commit of the compact top); the twin is now mirrored
about the axis.

Cut arrays with uneven cuts
---------------------------
The top's cut arrays first rounded each edge of every cut to the 5 nm grid on its own,
so some Via1 to Via3 cuts came out 0.185 µm tall and failed V1.a to V3.a in the kit's
DRC (same working tree). Each cut now takes its rounded corner and the cut's size.

Fixed MIM of 2 µm under TopMetal1's minimum width
-------------------------------------------------
With the bank re-trimmed to a 2 µm fixed MIM, the PCell's TopMetal1 plate is 1.26 µm
wide, under the 1.64 µm minimum (TM1.a in the bank's DRC, working tree of 616d5f9).
The bank now widens it to 1.64 µm within the MIM and moves LN's landing to keep its
space.

The clean start and stop missed the supply power
------------------------------------------------
A first cut of the clean start and stop was built and run in a working tree after
a8ee86c, and it is not part of the IP. It had output gates in the buffer, a sample and a
replica of each gate in the control, and release and stop timers beside the keepers.
With it, supply_power read 1.202 mW at tt, 31 nH, range 1 (extracted top, scratch
runs), and 1.215 mW after denser placement of the control, against 1.2 mW and 0.980 mW
without it. A pair of kit latches in place of each sample flip-flop read 1.224 mW. One
sample latch an output read 1.149 mW, but a request that changed late in the tap's low
phase then passed into the gate's window and clipped the first or last pulse to 12 to
37 % of the period at ss_cold and ss_hot. A bench of the control alone with both
carriers at 1.29 GHz drew 111 µW with flip-flops and replicas and 81 µW with flip-flops
alone, so the replicas are the next place to cut.

The gates themselves had first been planned as kit latches in the control. Those take
0.27 to 0.35 ns from gate to output at the slow library, too much of the 0.37 ns half
period of the fastest carrier, so the gate was drawn as a transmission gate in the
buffer. The first reading of the shortest pulse also took a pulse cut by the end of the
record for a real one, and the reader was changed to count an open pulse only at the end
of the window after the disable edge.

Top's Metal5 space and TopVia2 cuts that signoff's DRC passed
--------------------------------------------------------------
A DRC of 015175d from a clean checkout, reported in an issue, found two faults in the
top that signoff's DRC had passed. The bank's VSS band on Metal5 stood 0.22 µm above
the buffer's two 7.2 µm wide coupling-capacitor bottom plates along their whole width,
where M5.e asks 0.24 µm. The VDD trunk's TopVia2 array started at the control's bottom
edge, but its TopMetal2 starts at the lowest VDD bar, so four cuts had no TopMetal2 over
them (TV2.d). A scratch KLayout script on the GDS of 015175d found the same two spaces
and four cuts. The kit's deck reported neither: its TV2.d measures enclosure, which
reports nothing for a cut with no TopMetal2 at all, and its M5.e, a separation from a
copy of the metal's wide parts, found the two spaces in the same script only with
shielding turned off. The Metal5 band now starts 0.3 µm above the plates, and the
trunk's cuts lie only where its TopMetal2 runs.
