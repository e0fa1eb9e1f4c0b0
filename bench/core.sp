fantail core negative conductance across LP-LN, fed by the tail block
.param coil_nh=31
.include $ROOT/spice/fantail_tail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xsink iref en_drive 0 iref_sink

xtail vdd iref en tail fantail_tail
xdut tail lp ln 0 fantail_core
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
itest ln lp dc 0 ac 1

* the coil alone, for its own admittance
xcoil_ref ref_a ref_b 0 coil_pi coil_nh={coil_nh}
rref_dc ref_b 0 1g
itest_ref ref_b ref_a dc 0 ac 1

.control
set num_threads=1
let neg_g_ms = -1e9
op
ac lin 1 1.1e9 1.1e9
let neg_g_ms = -1e3*real(1/(v(lp) - v(ln)) - 1/(v(ref_a) - v(ref_b)))
echo "neg_g_ms = $&neg_g_ms"
if neg_g_ms < -1e8
  quit 1
end
.endc
.end
