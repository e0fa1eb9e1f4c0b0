fantail output duty from a kicked run
.param range_sel=0 coil_nh=31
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

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

* 0.2 V differential kick: 0.13 pC in 50 ps
ikick ln lp pwl(0 0 1n 0 1.001n 2.6m 1.051n 2.6m 1.052n 0)

* trapezoidal steps of up to 10 ps at reltol 1e-3. Halving the step moved the duty by under
* 0.01 %, 1 % of the rows' least room (ss_hot, sample 7, and ss_cold, sample 10, with
* 31 nH and range 1; ff_cold, sample 9, range 0). With 20 ps, sample 10 read 0.4 % high,
* because each duty comes from two edge pairs whose crossings are interpolated.
.option method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(outp) v(outn)
tran 2p 66n 0 10p
let mid = mean(v(vdd))/2

* 25 periods from 40 ns on, once the kick has grown to full swing. The duty still falls
* slowly as the bias settles: read from 30 ns it would be 0.14 % higher at ss_cold, range 1.
let rise_p1 = -1
let rise_p26 = -1
let fall_p1 = -1
let fall_p26 = -1
let rise_n1 = -1
let rise_n26 = -1
let fall_n1 = -1
let fall_n26 = -1
meas tran rise_p1 when v(outp)=$&mid rise=1 from=40n
meas tran rise_p26 when v(outp)=$&mid rise=26 from=40n
meas tran fall_p1 when v(outp)=$&mid fall=1 from=$&rise_p1
meas tran fall_p26 when v(outp)=$&mid fall=1 from=$&rise_p26
meas tran rise_n1 when v(outn)=$&mid rise=1 from=40n
meas tran rise_n26 when v(outn)=$&mid rise=26 from=40n
meas tran fall_n1 when v(outn)=$&mid fall=1 from=$&rise_n1
meas tran fall_n26 when v(outn)=$&mid fall=1 from=$&rise_n26
if rise_p1 < 0 | rise_p26 < 0 | fall_p1 < 0 | fall_p26 < 0
  echo "duty: OUTP does not toggle"
  quit 1
end
if rise_n1 < 0 | rise_n26 < 0 | fall_n1 < 0 | fall_n26 < 0
  echo "duty: OUTN does not toggle"
  quit 1
end
let period_p = (rise_p26 - rise_p1)/25
let period_n = (rise_n26 - rise_n1)/25
let duty_p_pct = 50*((fall_p1 - rise_p1) + (fall_p26 - rise_p26))/period_p
let duty_n_pct = 50*((fall_n1 - rise_n1) + (fall_n26 - rise_n26))/period_n
let duty_min_pct = (duty_p_pct + duty_n_pct - abs(duty_p_pct - duty_n_pct))/2
let duty_max_pct = (duty_p_pct + duty_n_pct + abs(duty_p_pct - duty_n_pct))/2
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
.endc
.end
