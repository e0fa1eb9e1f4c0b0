fantail supply current with EN low and the host sink off
.param range_sel=0 coil_nh=38 key_sel=0
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 0
ren en_drive en 1k
vrange range_drive 0 {range_sel*vdd}
rrange range_drive range 1k
vkey key_drive 0 {key_sel*vdd}
rkey key_drive key 1k
xsink iref en_drive 0 iref_sink

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

.control
set num_threads=1
save i(vsupply) v(outp) v(outn)
tran 10n 10u
let supply_current = 1
meas tran supply_current avg i(vsupply) from=9u to=10u
if supply_current > 1e-6
  echo "idle: supply current not measured or sourcing"
  quit 1
end
let idle_ua = -supply_current*1e6
echo "idle_ua = $&idle_ua"
let out_max = -1
meas tran out_max max v(outp) from=9u to=10u
let outn_max = -1
meas tran outn_max max v(outn) from=9u to=10u
let idle_out_mv = 1e3*(out_max + outn_max + abs(out_max - outn_max))/2
echo "idle_out_mv = $&idle_out_mv"
.endc
.end
