Crossings
=========

The locked corners hold slow process at 1.08 V and both temperature ends, and fast
process at 1.32 V and -20 °C, with passives that follow the transistors. The
specification's ranges also allow fast transistors at low supply and high
temperature, and passives that go against the transistors. Each block's shortest
bench was run once at these crossings, outside CI, with ``make crossings``. The runs
were made on 2026-12-23 on the tree of the commit that added this page, with the
extracted core, tail and bank, the schematic buffer and control, and no mismatch.
The logs are written to ``build/crossings/CORNER.log``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -20 °C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 °C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -20 °C
     - wcs

ss_cold is also a locked corner and is listed for comparison.

Results
-------

Each figure is the worst over both coils and both ranges where the bench runs
them. The margin, push and ratio benches cover both coils and both ranges, the
duty and loop benches both ranges with 31 nH, and the core, tail and bank benches
run once. The limits are those of the rows that hold these figures at the locked
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - start-up margin, no mismatch
     - 1.5 or more
     - 3.48
     - 3.52
     - 3.26
     - 4.35
   * - range ratio
     - 1.10 to 1.20
     - 1.167 to 1.177
     - 1.131 to 1.137
     - 1.142 to 1.150
     - 1.148 to 1.155
   * - supply pushing
     - 3 % or less
     - 2.39 %
     - 1.41 %
     - 1.79 %
     - 1.95 %
   * - switch voltage over the supply steps
     - 1.5 V or less
     - 1.376 V
     - 1.361 V
     - 1.354 V
     - 1.362 V
   * - duty of OUTP and OUTN
     - 45 to 55 %
     - 51.06 to 51.90 %
     - 51.33 to 52.06 %
     - 51.59 to 52.46 %
     - 50.57 to 51.46 %
   * - buffer bias loop phase margin
     - 60 degrees or more
     - 98.9
     - 109.4
     - 93.4
     - 131.9
   * - core negative conductance at 1.10 GHz
     - 2.13 mS or more
     - 3.21 mS
     - 3.08 mS
     - 2.78 mS
     - 4.11 mS
   * - tail current with 0.3 V across it
     - 420 to 580 µA
     - 457 µA
     - 516 µA
     - 478 µA
     - 540 µA
   * - bank loss with the switch on
     - 65 µS or less
     - 49.3 µS
     - 36.0 µS
     - 39.2 µS
     - 35.5 µS

No block stopped working and no figure missed its limit at a crossing, so no
crossing was added as a corner of ``signoff/fantail.toml``.

Carrier spread
--------------

The carrier moves with the passives, because the pairs are close to half of the
tank's capacitance. The table gives the range-0 frequency of the ratio bench at
each corner's own supply, against the tank's design value (1.000 GHz with 38 nH,
1.107 GHz with 31 nH). carrier_frequency binds at tt alone, where the same circuit
gives -0.21 % and +1.54 %, so these figures are stated for the class-E driver's
tuning range and not trimmed.

.. list-table::
   :header-rows: 1

   * - Corner
     - 38 nH
     - 31 nH
   * - ss_cold
     - +2.05 %
     - +3.68 %
   * - ff_hot_low
     - -0.91 %
     - +0.81 %
   * - ss_hot_bcs
     - +3.85 %
     - +5.50 %
   * - ff_cold_wcs
     - -4.12 %
     - -2.33 %

Not run at the crossings
------------------------

The tran bench, with the enable edge and the 900 ns run, is the longest bench and
was not run at the crossings, so start-up time, amplitude and output levels there
are not recorded. The start-up margin was run without mismatch samples.
