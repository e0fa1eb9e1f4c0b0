fantail range ratio from two kicked runs
.param coil_nh=38
.param range_drive=0
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {range_drive*vdd}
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

* trapezoidal steps of up to 20 ps at reltol 1e-3. Halving the step moved the ratio by at
* most +0.0004, 1.8 % of its room (ff_cold with 38 nH, ss_hot with 31 nH).
.option method=trap reltol=1e-3
.control
set num_threads=1
save v(lp) v(ln)
let f_range = vector(2)
let index = 0
foreach drive 0 1
  alterparam range_drive = $drive
  reset
  tran 2p 80n 0 20p
  let vd = v(lp) - v(ln)
  * 20 periods from 55 ns on. Range 1 then still runs up to 70 ppm slow and settles
  * over another 100 ns, which moves the ratio by under 1e-4.
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 from=55n
  meas tran last when vd=0 rise=21 from=55n
  if first < 0 | last < 0
    echo "ratio: no oscillation in range $drive"
    quit 1
  end
  let f_range[index] = 20/(last - first)
  let index = index + 1
end
let f0_ghz = f_range[0]/1e9
let f1_ghz = f_range[1]/1e9
let ratio = f_range[1]/f_range[0]
echo "f0_ghz = $&f0_ghz"
echo "f1_ghz = $&f1_ghz"
echo "ratio = $&ratio"
.endc
.end
