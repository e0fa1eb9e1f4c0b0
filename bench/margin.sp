fantail start-up margin from the admittance across the tank
.param range_sel=0 coil_nh=38 r_tank=0 r_vdd=0 r_vss=0
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {range_sel*vdd}
rrange range_drive range 1k
vkey key_drive 0 0
rkey key_drive key 1k
xsink iref en_drive 0 iref_sink

* route resistances in series, which make margin-routes sets from the layout's route
* table; left out otherwise, because a resistor of a few micro-ohms stalled the operating
* point of two mismatch samples at ss_cold. The two branches draw different mismatch for
* the same sample, so make margin-routes compares against 1 mohm stand-ins.
.if (r_tank > 0)
xdut vdd_pin vss_pin iref en range key lp_pin ln_pin outp outn fantail
rtank_p lp lp_pin {r_tank}
rtank_n ln ln_pin {r_tank}
rvdd vdd vdd_pin {r_vdd}
rvss vss_pin 0 {r_vss}
.else
xdut vdd 0 iref en range key lp ln outp outn fantail
.endif
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}
itest ln lp dc 0 ac 1

* the coil alone, for its own admittance
xcoil_ref ref_a ref_b 0 coil_pi coil_nh={coil_nh}
rref_dc ref_b 0 1g
itest_ref ref_b ref_a dc 0 ac 1

.control
set num_threads=1
op
let tail_vsd_v = v(vdd) - v(xdut.tail)
echo "tail_vsd_v = $&tail_vsd_v"
* 5 MHz points: against 1 MHz, no margin of 100 samples at ss_hot, 31 nH, range 0 moved
* by more than 0.0001
ac lin 241 0.6e9 1.8e9
let z_total = v(lp) - v(ln)
let z_coil = v(ref_a) - v(ref_b)
wrdata margin_ac.dat z_total z_coil
.endc
.end
