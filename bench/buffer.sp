fantail buffer duty at the smallest tank swing and its load across the tank
.param rsource=515
.include $ROOT/spice/fantail_buf.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
venb enb_drive 0 0
renb enb_drive enb 1k

* tank at its 300 mV differential floor around its quiescent level at tt, each side
* through half of the 31 nH tank's 1.03 kohm parallel loss
vtank tank_dc 0 0.38
vdrive_p drive_p tank_dc dc 0 sin(0 0.15 1g)
vdrive_n drive_n tank_dc dc 0 sin(0 -0.15 1g)
rsource_p drive_p lp {rsource}
rsource_n drive_n ln {rsource}
itest ln lp dc 0 ac 1

xdut lp ln en enb outp outn vdd 0 fantail_buf
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(outp) v(outn)

* duty over 20 periods
* The run starts from the operating point. The first periods still miss their duty by
* up to 7 % while the self-bias follows the swing, and from 10 ns on every period is
* within 0.1 % of its final duty.
tran 2p 31n
let mid = mean(v(vdd))/2
let periods = 20
foreach side p n
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when v(out{$side})=$&mid rise=1 from=10n
  meas tran last_rise when v(out{$side})=$&mid rise=21 from=10n
  if first_rise < 0 | last_rise < 0
    echo "buffer: OUT{$side} does not toggle"
    quit 1
  end
  let high = 0
  let k = 1
  while k <= periods
    let rise_at = -1
    let fall_at = -1
    meas tran rise_at when v(out{$side})=$&mid rise=$&k from=10n
    meas tran fall_at when v(out{$side})=$&mid fall=1 from=$&rise_at
    if rise_at < 0 | fall_at < rise_at
      echo "buffer: OUT{$side} misses an edge in period $&k"
      quit 1
    end
    let high = high + fall_at - rise_at
    let k = k + 1
  end
  let duty_{$side}_pct = 100*high/(last_rise - first_rise)
end
let duty_low_pct = (duty_p_pct + duty_n_pct - abs(duty_p_pct - duty_n_pct))/2
let duty_high_pct = (duty_p_pct + duty_n_pct + abs(duty_p_pct - duty_n_pct))/2
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "duty_low_pct = $&duty_low_pct"
echo "duty_high_pct = $&duty_high_pct"

* load across LP-LN at 1 GHz
* The tank feeds are raised to 100 kohm each, whose 5 uS is taken off below.
alterparam rsource = 100k
reset
save v(lp) v(ln)
ac lin 1 1e9 1e9
let load_us = -1
let y_buffer = 1/(v(lp) - v(ln)) - 1/200e3
let load_us = real(y_buffer)*1e6
let load_ff = imag(y_buffer)/(2*pi*1e9)*1e15
if load_us <= 0 | load_ff <= 0
  echo "buffer: no admittance across the tank"
  quit 1
end
echo "load_us = $&load_us"
echo "load_ff = $&load_ff"
.endc
.end
