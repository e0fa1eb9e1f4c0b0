Design failures
===============

Each failure met while building the design, with its cause and the fix adopted.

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
The tran bench found the tank at 0.73 V differential before the seed. The tank
grows from round-off (1e-14 V) with a time constant near 0.7 ns once the tail
passes about a quarter of its current, and a 22 ns gate filter left 40 ns between
that point and the tail's 90 %. The filter was cut to 6 ns (3.2 kΩ). With the step
capped at 5 ps round-off still reached full swing before the seed, so the start-up
runs leave the step to truncation-error control with a 200 ps cap, under which the
tank stays below 0.1 µV until the seed. The figure therefore depends on the step
control while the tank carries only round-off, and a change of simulator options
must be checked against the pre-seed amplitude that the bench prints.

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
in about 20 ns for 12 µS more tank loss while the bank is off.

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
