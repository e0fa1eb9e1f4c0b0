.subckt fantail_bank LP LN BANK_ON EN VDD VSS

* fixed tank cap
* trimmed on the typical kicked run to 1.000 GHz with 38 nH, what the core's
* large-signal capacitance and the compact top's routes leave of the 0.644 pF range-0
* tank; the routes' plates over the core took 3 um sides down to 2 um
xcfix LP LN cap_cmim w=2u l=2u

* switched branch
* 413 fF each, sized on the typical kicked run for a range ratio of 1.15; the step the
* running tank sees is about 20 % below the small-signal one
xcp LP SP cap_cmim w=16.6u l=16.6u
xcn LN SN cap_cmim w=16.6u l=16.6u
* 30u keeps the on-state loss across the tank under 65 uS at ss_hot; the odd finger
* count loads SP and SN alike
xsw SP GATE SN VSS sg13_lv_nmos w=30u l=0.13u ng=5

* switch nodes to ground while on
* weak, so that a closing pulls the common mode of SP and SN down over a few ns. A fast
* drop couples through the MIMs into LP and LN, which the buffer's single-ended chains
* read as signal, and gave runt pulses at some closing phases.
xpdp SP BANK_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpdn SN BANK_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* gate driver
* the falling edge waits for DELAY, charged through the head resistor, to cross the
* inverter (1.2 ns at ss_cold, 0.5 ns at ff_cold), then ramps over about 1 ns through the
* long pull-down. The switch then opens over several carrier periods, so the tank's
* differential charge is not frozen on SP and SN at one phase. The rising edge is fast.
xdelay_p DELAY BANK_ON DELAY_HEAD VDD sg13_lv_pmos w=1u l=0.13u
xdelay_r VDD DELAY_HEAD VSS rhigh w=0.5u l=4u
xdelay_n DELAY BANK_ON VSS VSS sg13_lv_nmos w=2u l=0.13u
xdelay_c DELAY VSS cap_cmim w=2u l=2u
xgate_p GATE DELAY VDD VDD sg13_lv_pmos w=4u l=0.13u
xgate_n GATE DELAY VSS VSS sg13_lv_nmos w=0.3u l=1u

* precharge
* PULSE = NOR(BANK_ON, DELAY) is high from the fall of BANK_ON until DELAY crosses. The
* followers then lift SP and SN from VSS toward VDD - Vth while the switch still shorts
* them, so the swing appears on nodes near mid-supply and not at VSS. Each follower stops
* by itself, and PULSE stays low while the bank is on, so closings see no pull-up.
xpulse_pa PULSE_MID BANK_ON VDD VDD sg13_lv_pmos w=2u l=0.13u
xpulse_pb PULSE DELAY PULSE_MID VDD sg13_lv_pmos w=2u l=0.13u
xpulse_na PULSE BANK_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpulse_nb PULSE DELAY VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpre_p VDD PULSE SP VSS sg13_lv_nmos w=8u l=0.13u
xpre_n VDD PULSE SN VSS sg13_lv_nmos w=8u l=0.13u

* mid-supply bias while off
* 2 x 30 kohm, 20 uA at tt, flows only with EN high and the bank off
xdtop VDD BANK_ON TOP VDD sg13_lv_pmos w=1u l=0.13u
xrtop TOP MID VSS rhigh w=0.5u l=9.2u
xrbot MID BOT VSS rhigh w=0.5u l=9.2u
xdbot BOT EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* feeds
* 40 kohm each, an estimated 12 uS of tank loss while off
xrfp MID SP VSS rhigh w=0.5u l=12.3u
xrfn MID SN VSS rhigh w=0.5u l=12.3u

.ends
