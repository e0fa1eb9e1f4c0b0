fantail supply pushing over 1.08, 1.20 and 1.32 V
.param range_sel=0 coil_nh=38
.param vsup=1.2
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vsup}
vcorner corner_vdd 0 {vdd}
ven en_drive 0 {vsup}
ren en_drive en 1k
vrange range_drive 0 {range_sel*vsup}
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

* trapezoidal steps of up to 20 ps at reltol 1e-3. Halving the step moved push_pct by
* +0.011, 1.8 % of its room (ss_cold, 38 nH, range 1). Each supply gets a fresh kick,
* because a supply step saves little: in range 0 the carrier came within 30 ppm of its
* settled value 40 ns after a step against about 47 ns after a kick, and in range 1 the
* bank's mid-supply node follows the step with a time constant near 30 ns.
.option method=trap reltol=1e-3
.control
set num_threads=1
save v(lp) v(ln) v(xdut.xbank.sp) v(xdut.xbank.sn) v(xdut.xbank.gate)
let f_supply = vector(3)
let index = 0
let switch_vmax_v = 0
foreach supply 1.08 1.20 1.32
  alterparam vsup = $supply
  reset
  tran 2p 80n 0 20p
  let vd = v(lp) - v(ln)
  * 20 periods from 55 ns on. Range 1 then still runs up to 70 ppm slow and settles
  * over another 100 ns, which moves push_pct by under 0.002. 40 periods moved it by
  * under 0.0006 in four cases.
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 from=55n
  meas tran last when vd=0 rise=21 from=55n
  if first < 0 | last < 0
    echo "push: no oscillation at $supply V"
    quit 1
  end
  let f_supply[index] = 20/(last - first)
  let vs_p = v(xdut.xbank.sp)
  let vs_n = v(xdut.xbank.sn)
  let vs_g = v(xdut.xbank.gate)
  foreach term vecmax(abs(vs_p-vs_n)) vecmax(abs(vs_g-vs_p)) vecmax(abs(vs_g-vs_n)) vecmax(abs(vs_p)) vecmax(abs(vs_n)) vecmax(abs(vs_g))
    let across = $term
    let switch_vmax_v = (switch_vmax_v + across + abs(switch_vmax_v - across))/2
  end
  let index = index + 1
end
let f_low = vecmin(f_supply)
let f_high = vecmax(f_supply)
let push_pct = 100*(f_high - f_low)/f_supply[1]
let f_108_ghz = f_supply[0]/1e9
let f_120_ghz = f_supply[1]/1e9
let f_132_ghz = f_supply[2]/1e9
echo "f_108_ghz = $&f_108_ghz"
echo "f_120_ghz = $&f_120_ghz"
echo "f_132_ghz = $&f_132_ghz"
echo "push_pct = $&push_pct"
echo "switch_vmax_v = $&switch_vmax_v"
.endc
.end
