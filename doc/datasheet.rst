fantail datasheet
=================

fantail is a 1 GHz complementary cross-coupled LC oscillator on IHP SG13G2. It is
the carrier source for the class-E coil driver of an implanted glucose sensor, and
it is designed to start at 1.08 V with slow transistors at both temperature ends.
An NMOS and a PMOS cross-coupled pair, fed from a PMOS tail mirror, cancel the loss
of an off-core tank coil connected across LP and LN. A switched MIM bank selects one
of two frequency ranges, and a self-biased inverter buffer turns the tank swing into
complementary CMOS outputs for the two inverters at the input of the class-E driver.

Block diagram
-------------

::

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

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 60 22

   * - Block
     - Contents
     - Netlist
   * - fantail_ctrl
     - ENB and a buffered EN (ENO) from EN, and BANK_ON, the NAND of EN and RANGE XOR KEY
     - kit cells, the stock OpenROAD flow's layout of the RTL, extracted
   * - fantail_keep
     - weak pull-downs that hold an undriven EN, RANGE or KEY low
     - drawn, extracted
   * - fantail_tail
     - PMOS mirror 1:25 from IREF with an rppd filter on the mirror gate, whose ends
       are pulled to VDD while EN is low
     - drawn, extracted
   * - fantail_core
     - NMOS and PMOS cross-coupled pairs in common centroid, the PMOS pair in its own
       n-well tied to TAIL
     - drawn, extracted
   * - fantail_bank
     - fixed MIM across the tank and a MIM–NMOS–MIM switched pair, whose switch nodes
       are held at mid-supply by an rhigh divider while the switch is off, and are
       lifted by two followers before the switch's delayed gate falls
     - drawn, extracted
   * - fantail_buf
     - per side a coupling MIM, an inverter self-biased through rhigh, an inverter and a
       NOR with ENB, and a weak keeper between the sides
     - drawn, extracted
   * - coil
     - stacked multi-spiral inductor, off-core, modelled as a lumped pi-model
     - testbench fixture

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The class-E inverters are not supplied from VDD.
   * - IREF
     - current input
     - 20 µA sunk by the host's bias generator, which the host turns off while EN is
       low.
   * - EN
     - CMOS input
     - High runs the oscillator. Low turns off the tail, the bank bias and the buffer
       and holds OUTP and OUTN low. A weak pull-down keeps an undriven pin low.
   * - RANGE
     - CMOS input
     - Low selects range 0 and high selects range 1. Weak pull-down.
   * - KEY
     - CMOS input
     - Keying data. High selects the other range while EN is high. Weak pull-down,
       so an open KEY leaves RANGE in control.
   * - LP, LN
     - analog
     - Tank nodes, wired to the off-core coil.
   * - OUTP, OUTN
     - CMOS outputs
     - Complementary carrier, OUTP high while V(LP) > V(LN). Each drives one class-E
       inverter input.

Layout
------

The IP is one cell, `fantail`, of 79.4 × 98.5 µm (7,821 µm²), drawn by
`layout/fantail.py` from the six blocks. The analog blocks are placed from the kit's
PCells by one KLayout script each (`layout/`), and the control is the stock OpenROAD
flow's final layout of its RTL. The buffer, bank, core and tail are stacked on one
vertical axis at the left, so that LP and LN run as a mirrored pair of 8 µm TopMetal2
trunks from the buffer's plates over the bank's switched MIMs and the core to the coil
pads on the top edge. Over the core, each side comes down through TopMetal1, Metal5 and
Metal4 onto a Metal3 plate that widens the core's own trunk outward. The tail feeds the
core through a 16 µm Metal2 bridge.

The control sits right of the column in a die of 18.24 × 87.78 µm, with its own power
grid (`flow/pdn.tcl`): Metal1 followpins and one pair of 4 µm TopMetal1 straps, which
are the IP's supply trunks. VSS comes in at the bottom edge on the strap nearer the
column, and the VSS feeds reach it on TopMetal1. VDD comes in at the top edge on the
other strap, doubled on TopMetal2, and the VDD feeds cross the VSS strap on TopMetal2.
Each feed leaves its block's rail through Metal1 widened for more cuts, runs on Metal2 to
Metal5 in parallel into the pocket between the column and the control, and rises there.
Every supply band that passes under LN has a twin of the same extent under LP, and the
VDD feeds keep 7 µm off LN's trunk. The keepers stand on end at the right edge, their
VDD rail joined to the control's VDD strap and their VSS rail run down to the bottom
edge on TopMetal1. The control's outputs leave its top edge, cross over the tail on
Metal5 to Metal4 spines at the column's left edge, and reach the blocks on Metal3.
Every figure of the results is simulated on the top's flat extraction, routes included,
with the parallel fingers of each transistor merged.

The routes add 15.0 fF to LP and 15.8 fF to LN against VSS and the other nets, 6.0 fF
across the tank and 3.1 fF to TAIL, beyond the blocks' own extractions (read from the
extracted top by the model bench in the |run|). The two sides differ by 0.8 fF, within
the model bench's 5 % plus 0.1 fF, and the model takes their mean. Against the top of
dad6030 (8.5, 8.9, 1.3 and 1.4 fF), most of the rise is the plates that bring LP and LN
down over the core with their cut arrays. They took the carrier at tt 0.6 to 0.7 % lower
(-0.86 % with 38 nH and +0.92 % with 31 nH, against -0.24 and +1.57 %) and the range
ratio 0.003 lower at every corner (extracted top, clean-clone CI run of 616d5f9). The
bank's fixed MIM
was re-trimmed from 3 to 2 µm sides, which brought the carrier back to -0.34 and
+1.47 % and the ratio to 1.119 to 1.175, against 1.120 to 1.176 before the compact top
(extracted top, |run|).

.. figure:: fantail.png
   :width: 500px

   The whole IP, as `make layout` renders it.

The abstract, `build/lef/fantail.lef`, is written from the GDS by `layout/abstract.py`
as a block of class BLOCK. Each pin is the part of its labelled metal under the top's
pin box at the cell's edge, and every metal is obstructed over the whole cell except
the pins, so a parent's router cannot cross the tank. signoff checks its size, pins and
cover against the layout, and `tests/test_abstract.py` checks that points over the core,
the bank and both trunks lie in an obstruction on every metal. Pin positions are given
from the cell's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 48

   * - Pin
     - Layer
     - Edge
     - Position
   * - VDD
     - TopMetal2
     - top
     - 4 × 2 µm at x = 67.94 to 71.94 µm
   * - VSS
     - TopMetal2
     - bottom
     - 4 × 2 µm at x = 57.4 to 61.4 µm
   * - EN, RANGE, KEY
     - Metal3
     - right
     - 0.3 µm lines at y = 7.765, 19.705 and 31.645 µm
   * - IREF
     - Metal3
     - top
     - 0.3 µm line at x = 23.07 µm
   * - LP, LN
     - TopMetal2
     - top
     - 8 × 5 µm pads from x = 10.2 and 32.2 µm
   * - OUTP, OUTN
     - Metal4
     - bottom
     - 0.4 µm lines at x = 27.52 and 22.88 µm

The route table below is written by `layout/fantail.py` from the strips and cut arrays
it draws, with the maximum sheet and via resistances of the kit's process specification
(SG13G2 Process Specification, sections 2.13 and 2.14) at 85 °C. The metals take their
own temperature coefficients; the specification gives none for the cuts, which take
TopMetal2's 3800 ppm/K. Each tank route runs from the coil pad's lower edge down the
TopMetal2 trunk alone, and each supply route from its pin along the strap, with every
cut array of the path counted whole. Each route ends at the block's own metal, so the
core's joins of each track to its trunk, two Via2 cuts each, are not in the table. The
top's rows hold the largest tank route to 0.5 Ω and the largest supply route to 1 Ω
(``signoff/fantail_top.toml``).

.. include:: datasheet_routes.rst

With the table's largest resistances in series, 0.374 Ω in each coil terminal,
0.912 Ω in VDD and 0.826 Ω in VSS, ``make margin-routes`` gave a worst start-up margin
of 2.86 over the 100 samples at ss_hot, 31 nH, range 0, against 2.88 with 1 mΩ
stand-ins on the same samples, and every sample lost 0.014 to 0.018 (extracted top, run
in the clean clone of 98552de after its CI run). The stand-ins take the deck's branch with the
series elements, which draws different mismatch for a sample than the branch that CI
runs.

The blocks, with sizes from the bounding boxes of the GDS that `make layout` writes:

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Cell
     - Size
     - Arrangement
   * - fantail_core
     - 19.96 × 19.76 µm
     - each pair in common centroid with dummies, the PMOS pair in its own n-well
   * - fantail_tail
     - 45.12 × 11.1 µm
     - one strip of 52 fingers interdigitated around the reference, the filter above
   * - fantail_bank
     - 50.4 × 28.52 µm
     - MIMs and switch mirrored about the tank axis, bias and gate driver below
   * - fantail_buf
     - 28.4 × 24.63 µm
     - the two chains mirrored about the cell's axis, the keeper on the axis, each
       bias resistor four 15 µm rhigh segments in series
   * - fantail_keep
     - 35.32 × 4.73 µm
     - three keepers side by side, each three 10 µm devices under one gate plate,
       between rails of 1.3 and 1.52 µm for two rows of Via1 along the top's feeds
   * - fantail_ctrl
     - 18.24 × 87.78 µm
     - nine kit cells in 22 rows of 34 sites (1,357 µm² of rows), filled with filler
       cells, and its own TopMetal1 supply straps

The control's rows leave room for the sequencer of the clean start and stop, about
600 µm² of cells, at under half the rows filled.

Operating conditions
--------------------

The supply range is 1.08 to 1.32 V and the temperature range is -20 to 85 °C. Every
figure in the results comes from the corners below, which move process, supply,
temperature and passives together. The crossings that the ranges also allow
(fast transistors at low supply and high temperature, passives against the
transistors) are recorded in Crossings, outside the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -20 °C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 85 °C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -20 °C
     - best case

Application
-----------

Coil
~~~~

The coil is connected across LP and LN and is not part of the IP. Two coils are
supported. The 38 nH coil has Q 5.3 at 1 GHz, and the 31 nH coil, the measured value
of the same design, has Q 4.8 near 1.107 GHz. Both have 45 Ω of series resistance. The testbenches
model the coil as a pi-model ("Design of Wireless Power Transfer and Data Telemetry
System for Biomedical Applications", sections 5.9.1 and 5.11.1): the inductance in
series with 45 Ω, 20 fF across the ends and 0.13 pF from each end to VSS. The seed
coil's unequal shunt capacitances of 0.163 pF and 0.10 pF are run as rows of their
own. The series resistance lowers the resonance, so range 0 is trimmed to a total
differential capacitance of 0.644 pF, which tunes 38 nH to 1.000 GHz. The carrier's
design value is 1.000 GHz × sqrt(38 nH / L) for a coil of L.

Bias current
~~~~~~~~~~~~

IREF takes 20 µA from the host, which must sink it to VSS while EN is high and turn
its sink off while EN is low. The mirror multiplies it by 25 into the tail. The
testbenches use an NMOS mirror with real compliance, gated by the same enable, as the
host's sink.

Class-E driver
~~~~~~~~~~~~~~

OUTP and OUTN each drive the input of one sg13g2_inv_8, which runs from the driver's
own supply. The testbenches load each inverter with 100 fF and supply it at the
corner's VDD, so the supply power in the results counts the VDD pin alone.

Enable and range
~~~~~~~~~~~~~~~~

EN and RANGE are static inputs. With EN low the tail, the bank bias and the buffer
are off and OUTP and OUTN are held low. VDD then draws |idle_current| at tt with the
host's sink off (|run|). The bank is held on while EN is low, whatever RANGE is, so its switch nodes
rest at VSS.

A rising EN starts the tail and the core. The tail alone reaches 90 % of its
current within 24.7 ns of the edge at worst over the corners (tail_settle, on the
extracted tail in its own configuration, same run), and the tank reaches 90 % of its final
amplitude within |startup_time| of the edge at worst over the corners in the |run|.

RANGE low selects range 0, which gives 1.000 GHz with the 38 nH coil. RANGE high
switches the bank off and selects range 1, about 1.15 times the range-0 frequency.
RANGE may be changed while the oscillator runs. Glitches on EN and RANGE are not
filtered, so a short pulse on EN can pass a pulse to the class-E driver. A supply
that ramps over 2 µs with EN left open passes no pulse to the driver (row
power_up_no_pulse). A much faster ramp can lift an open EN for a moment and pass a
pulse, so EN must be driven low while the supply rises.

Keying
~~~~~~

KEY carries backward-telemetry data to the range bank. While EN is high the bank
follows RANGE XOR KEY, so with RANGE low a high KEY selects range 1, and with RANGE
high it selects range 0. The data is binary FSK with a frequency step equal to the
range ratio, at 40 Mbit/s NRZ, and a reader decodes it by timing carrier periods.
KEY is asynchronous to the carrier, and an edge may fall at any phase. With EN low,
KEY has no effect and the idle current is unchanged whether KEY is low or high.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - data rate
     - 40 Mbit/s NRZ, 25 ns symbols
   * - settling, KEY edge at the pin to the carrier within 0.5 % of the symbol's
       settled frequency
     - |keying_settle| at worst
   * - bit errors, a period threshold halfway between the two settled frequencies
     - |keying_bit_errors|
   * - shortest OUTP or OUTN pulse, in percent of the shorter settled period
     - |keying_min_pulse|
   * - supply power while keying at tt
     - |keying_power| at worst, 23.3 pJ a bit with 38 nH (|run|)
   * - lowest bank switch node
     - |keying_switch_node|
   * - largest voltage across the bank switch
     - |keying_switch_voltage|

When the bank opens, the switch nodes would otherwise swing from VSS and
forward-bias the switch's junctions. A NOR of BANK_ON and a delayed copy of it
drives two NMOS followers, which lift both switch nodes toward VDD - Vth within
about 0.5 ns while the switch still shorts them. The switch gate falls after a
delay of 0.5 ns (ff_cold) to 1.2 ns (ss_cold) and ramps down over about 1 ns, so the
switch lets go over several carrier periods. A closing lowers the nodes through
weak pull-downs over a few ns, which keeps the step out of the buffer's
single-ended chains. These timings come from scratch runs of a short keyed deck
on schematics at the four corners, which are not kept. The keying rows are judged on a pattern of 24 symbols,
a run of four at each level, whose last 30 ns give the two settled frequencies, then
single and double symbols, whose edges put BANK_ON in each of the eight octants of
the carrier, for openings and closings apart, at every corner with both coils and
RANGE low, and at tt with 38 nH and RANGE high. The settling is mostly the
amplitude's own settling to the new range.

Device voltages
~~~~~~~~~~~~~~~

No transistor of the IP sees more than 1.5 V across any two of its terminals. The
stress bench runs the extracted top at ff_cold, the highest supply, through the enable
edge, five KEY edges 20 ns apart and the disable edge, with both coils and RANGE low,
and reads every node that a transistor touches: |device_stress| at worst (|run|).
The worst is drain to source of the buffer's upper output PMOS on the OUTP side just
after EN falls, when the node between it and the NOR's enable PMOS rises above the
supply.

.. include:: datasheet_results.rst
