Model of frequency, amplitude and phase noise
=============================================

The model (``fantail/model.py``) predicts the carrier frequency, the differential
tank amplitude and the phase noise of the oscillator at one corner, range and coil.
Its parameters come from block simulations made at that corner by the model bench
(``python3 -m fantail.modelbench``), a command bench of ``signoff/fantail.toml``
that simulates the extracted core, tail and bank and the schematic buffer through
signoff's own header and cell netlists. The same bench runs a kicked transient of the
whole circuit, and the row model_frequency holds the model's frequency to within
2 % of that transient at every corner, range and coil.

Tank
----

Everything across LP and LN except the core is the tank, a differential admittance
Y_tank(ω) made of these parts:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Source
   * - coil
     - The pi-model of ``bench/coil_pi.sp``: 1 / (R_s + jωL) + jω (C_f + C_sh / 2),
       with L from the case and R_s, C_f and C_sh read from the fixture.
   * - route loads
     - The capacitors of the top's flat extraction on LP, LN and TAIL, less those that
       the core's, bank's, buffer's and tail's own extractions hold on the same pins.
       Every other net counts as ground. The two sides are taken at their mean, and
       the bench fails if they differ by more than 5 % plus 0.1 fF.
   * - bank
     - An AC run of the bank alone from 0.6 to 1.8 GHz, driven differentially across
       its tank pins at the core's common-mode level, with BANK_ON high (range 0) or
       low (range 1) and EN high.
   * - buffer
     - An AC run of the buffer alone, driven the same way, with EN high and each
       output loaded by its class-E inverter.

The same runs drive each block in common mode, and the capacitance that the bank,
the buffer, the routes and the coil's shunts put from each side to VSS loads the core
in its own run.

Core
----

The core is described by its fundamental admittance under a sine. In the drive run
the core sits on its tail block, fed by the host's bias sink, and a floating source
drives a sine of amplitude A between LP and LN at the design frequency of the case,
1.000 GHz × sqrt(38 nH / L), times 1.15 in range 1. The common mode is left to
settle as it does in the tank. For 14 amplitudes A from 20 mV to 1.8 V, closest from 0.5 to 1.2 V, the run lasts 20 ns, and
the last 8 periods give the fundamental current in phase with the voltage (the
conductance G_core(A)) and in quadrature (the capacitance C_core(A)), less the
fixture's own load, and the magnitudes of the third and fifth harmonic currents
I_3(A) and I_5(A).

In the clean-clone CI run of 33884e2 at tt with 38 nH in range 0, the pairs'
capacitance fell from 280 fF at 20 mV to 225 fF at 0.4 V and rose to 312 fF at the
model's 0.79 V, so a small-signal capacitance alone misses the carrier by several
percent.

Results
-------

In the same run the model came within -0.46 to +0.63 % of the transistor transients
over the four corners, both ranges and both coils, against the row's ±2 %. The model's
fundamental amplitude lies from 7.6 % below to 0.5 % above the transient's, and is
lowest in range 1, where the tank carries the largest harmonics. The drive runs
hold LP and LN to a pure sine, which the transient's tank voltage is not, and that is
the likely cause, but it was not run down. The drive runs' conductance still moves
by about 1 % after their 20 ns (a 60 ns scratch run at tt), which accounts for less
than 1 % of the amplitude. The phase-noise estimate at 1 MHz runs from -110.7
to -107.3 dBc/Hz, above the stretch goal of -110 dBc/Hz in 14 of 16 cases.

Steady state
------------

The oscillator settles where the core's fundamental conductance cancels the tank's
loss and the total susceptance is zero:

    Re Y_tank(ω) + G_core(A) = 0

    Im Y_tank(ω) + ω C_core(A) + Σ_n I_n(A)² / (A² B_n) = 0,   n = 3, 5

The last term is the reactive power of the harmonics (Groszkowski). The core's
harmonic currents flow into the tank's susceptance at the harmonic,
B_n = Im Y_coil(nω) + nω (C_core + C_bank + C_buffer + C_wire), and the fundamental
must supply the opposite reactive power, which pulls the carrier below the
resonance of the fundamental alone. The shift is largest in range 1, where the bank
is off and the tank shunts the harmonics least. The model solves the second
equation for ω at each A and then finds the A at which the first changes sign.

Phase noise
-----------

The phase noise is a Leeson estimate, and it is labelled as an estimate wherever it
is printed:

    L(Δf) = 10 log[ (2 F k T / P_s) (1 + (f_0 / (2 Q Δf))²) (1 + f_c / Δf) ]

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Term
     - Source
   * - P_s
     - A² G_tank / 2, the power that the tank's loss takes at the model's amplitude.
   * - Q
     - (ω / 2 G_tank) dB/dω of the tank with the core's capacitance, at the carrier.
   * - F
     - 1 + S_i / (4 k T G_tank), where S_i is the differential noise current of the
       core and tail at their operating point at the carrier frequency. It comes from
       .noise of the core, tail and bias sink with an ideal inductor across LP and LN,
       divided by the squared impedance from an AC run of the same circuit.
   * - f_c
     - The frequency at which S_i is twice its value at the carrier, the devices'
       flicker corner.

ngspice's KLU solver gives wrong .noise results, so the noise deck asks for Sparse 1.3
and the bench fails if the log does not name it. The same deck biases a lone rppd and
a lone rhigh resistor and fails if either one's noise is not within 0.8 to 1.25 of
4kTR. Because the noise factor comes from the operating point and not from the
cyclostationary noise of the running core, and the devices' flicker corner stands in
for the oscillator's own 1/f³ corner, the estimate is a rough one. It leaves out the
tail current's noise acting on the frequency through the tail current. The phase_noise row
of the specification is a stretch row and gates nothing.

Running it
----------

``make model`` runs the model bench at tt for both ranges and coils (after
``make layout``) and then prints, for each case, the core's describing function and
the phase noise from 10 kHz to 10 MHz, each labelled as the model's. The bench prints
these figures for each case.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - f_model_ghz, f_tran_ghz
     - carrier of the model and of the transistor transient (40 periods after 55 ns)
   * - f_err_pct
     - (f_model - f_tran) / f_tran in percent, the row model_frequency
   * - amp_model_mv, amp_tran_mv
     - fundamental of the differential tank voltage, model and transient
   * - amp_peak_tran_mv
     - peak of the transient's differential tank voltage
   * - core_c_ff, bank_c_ff, buffer_c_ff
     - differential capacitances at the model's carrier and amplitude
   * - tank_g_ms, loaded_q
     - the tank's loss conductance and loaded Q
   * - noise_factor_db, flicker_corner_mhz
     - F and f_c of the Leeson estimate
   * - pn_1mhz_dbc
     - the Leeson estimate at 1 MHz, the stretch row phase_noise
   * - rppd_noise_ratio, rhigh_noise_ratio
     - the lone resistors' noise over 4kTR

Each case also writes ``phase_noise.csv`` (offset_hz, pn_dbc_hz) into its run folder,
from which the datasheet plots the estimate. The model's tests
(``tests/test_model.py``) run it on a known RLC with a known frequency, amplitude
and Leeson figure, check the in-phase and quadrature parts and the harmonics of a
known cubic core, the harmonic pull against its first-order formula, and that a
missing or garbled block run fails.
