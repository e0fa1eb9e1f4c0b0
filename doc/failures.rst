Design failures
===============

Each failure met while building the design, with its cause and the fix adopted.
Every figure here comes from a schematic simulation, and each names the run that
gave it. Runs named as a block's own bench were scratch runs of that block alone,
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
which gave a sigma of 1.86 % (44.9 to 53.3 %). The duty rows are judged at the
corners without mismatch, so this spread is not covered by a row.

Asymmetric coil kicks the tank at the enable edge
-------------------------------------------------
The start-up transient was run once at tt with the seed coil's unequal shunt
capacitances (0.163 pF and 0.10 pF) in place of the symmetric 0.13 pF
(``make asymmetric``). The common-mode step at the enable edge converts to 0.37 mV
across the tank, even with the 50 Ω bench resistor holding it, and the bench stops
on its 0.1 mV pre-seed check, so the run gave no figures. No fix is adopted yet; the
case is listed as open.
