fantail keyed by a 40 Mbit/s NRZ pattern on KEY
.param range_sel=0 coil_nh=38
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {range_sel*vdd}
rrange range_drive range 1k
xsink iref en_drive 0 iref_sink

* KEY through 1 kohm with 100 ps edges; the control block moves each edge by altering
* the three sources below while the transient is stopped just before it
vkey_from key_from 0 dc 0
vkey_to key_to 0 dc 0
vkey_at key_at 0 dc 1
bkey key_drive 0 v = {vdd} * (v(key_from) + (v(key_to) - v(key_from)) * min(max((time - v(key_at))/100p, 0), 1))
rkey key_drive key 1k

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

* 0.2 V differential kick: 0.13 pC in 50 ps
ikick ln lp pwl(0 0 1n 0 1.001n 2.6m 1.051n 2.6m 1.052n 0)

* trapezoidal steps of up to 20 ps at reltol 1e-3. Halving the step moved keying_settle by
* +0.09 ns at ss_cold and -0.8 ns at ff_cold, where one more period fell inside the band,
* and every other figure by under 1 % of its room (38 nH).
.option method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(lp) v(ln) v(outp) v(outn) v(key) v(xdut.bank_on) v(xdut.xbank.sp) v(xdut.xbank.sn) v(xdut.xbank.gate) i(vsupply)

* pattern: a run of four symbols at each level, whose last 30 ns give the settled periods
* after 100 ns in one state as the double symbols of the 20 Mbit/s pattern did, then single
* and double symbols, eight rising and eight falling edges. Against that pattern with gear
* steps at reltol 1e-4, keying_settle stayed at 11.43 ns at ss_cold and moved from 8.43 to
* 8.89 ns at ff_cold (38 nH), and the shortest pulse by under 0.05 %.
compose bits values 1 1 1 1 0 0 0 0 1 0 1 1 0 0 1 0 1 0 1 0 1 0 1 0
* carrier octants in the order aimed at, at BANK_ON's mid-supply crossing; each edge aims at
* the first octant of its direction not yet hit, so the first edge, whose lag is guessed, costs none
compose rise_order values 0 5 2 7 4 1 6 3
compose fall_order values 4 1 6 3 0 5 2 7
let rise_hit = vector(8)*0
let fall_hit = vector(8)*0
let t_first = 60n
let t_symbol = 25n
let symbols = length(bits)
let t_end = t_first + symbols*t_symbol
* from the start of the source ramp to BANK_ON at mid-supply, first guess, then as measured
let lag_rise = 0.6n
let lag_fall = 0.6n
let level = 0

let t_stop = t_first - 3n
stop when time > $&t_stop
tran 2p $&t_end 0 20p

let k = 0
while k < symbols
  if bits[k] = level
    let k = k + 1
    continue
  end

  * local carrier phase just before the edge
  let supply = v(vdd)[length(v(vdd)) - 1]
  let mid = supply/2
  let vd = v(lp) - v(ln)
  let t_zero = -1
  meas tran t_zero when vd=0 rise=last
  let t_before = t_zero - 0.3n
  let t_zero_prev = -1
  meas tran t_zero_prev when vd=0 rise=last to=$&t_before
  if t_zero < 0 | t_zero_prev < 0
    echo "keying: no carrier before edge $&k"
    quit 1
  end
  let period = t_zero - t_zero_prev

  * edge time: the aimed octant's centre, within a period after the nominal time
  let t_nominal = t_first + k*t_symbol
  let target = -1
  let j = 0
  while j < 8
    if bits[k] = 1
      let octant = rise_order[j]
      let taken = rise_hit[octant]
    else
      let octant = fall_order[j]
      let taken = fall_hit[octant]
    end
    if taken = 0
      let target = octant
      break
    end
    let j = j + 1
  end
  if target < 0
    let target = 0
  end
  let share = (target + 0.5)/8
  if bits[k] = 1
    let lag = lag_rise
  else
    let lag = lag_fall
  end
  let turns = ceil((t_nominal + lag - t_zero)/period - share)
  let t_at = t_zero + (turns + share)*period - lag
  let key_from_level = level
  let key_to_level = bits[k]
  alter vkey_from dc = $&key_from_level
  alter vkey_to dc = $&key_to_level
  alter vkey_at dc = $&t_at

  * run through the edge, measure its lag, then on to the next edge
  let t_stop = t_at + 2.5n
  delete all
  stop when time > $&t_stop
  resume
  let t_bank = -1
  meas tran t_bank when v(xdut.bank_on)=$&mid cross=last
  if t_bank < t_at
    echo "keying: BANK_ON did not follow edge $&k"
    quit 1
  end
  * phase of the carrier at BANK_ON, between the rising zero crossings around it. Each search
  * starts a quarter period clear of a crossing, because meas misses one that falls in the
  * first step after its from time.
  let vd = v(lp) - v(ln)
  let t_zero = -1
  meas tran t_zero when vd=0 rise=last to=$&t_bank
  if t_zero < 0
    echo "keying: no carrier at edge $&k"
    quit 1
  end
  let t_from = t_zero + period/4
  let t_next = -1
  meas tran t_next when vd=0 rise=1 from=$&t_from
  if t_next > 0 & t_next <= t_bank
    let t_zero = t_next
    let t_from = t_zero + period/4
    let t_next = -1
    meas tran t_next when vd=0 rise=1 from=$&t_from
  end
  if t_next < t_bank | t_next - t_zero > 1.5*period
    echo "keying: no carrier period around edge $&k"
    quit 1
  end
  let octant = floor(8*(t_bank - t_zero)/(t_next - t_zero))
  if octant > 7
    let octant = 7
  end
  if bits[k] = 1
    let lag_rise = t_bank - t_at
    let rise_hit[octant] = 1
  else
    let lag_fall = t_bank - t_at
    let fall_hit[octant] = 1
  end
  let level = bits[k]

  let next = k + 1
  while next < symbols
    if bits[next] <> level
      break
    end
    let next = next + 1
  end
  delete all
  if next < symbols
    let t_stop = t_first + next*t_symbol - 3n
    stop when time > $&t_stop
  end
  resume
  let k = next
end

if time[length(time) - 1] < t_end - 1p
  echo "keying: the transient ended early"
  quit 1
end
echo "first_s $&t_first" > keying_pattern.txt
echo "symbol_s $&t_symbol" >> keying_pattern.txt
let k = 0
while k < symbols
  let bit = bits[k]
  echo "bit $&bit" >> keying_pattern.txt
  let k = k + 1
end
write keying.raw v(vdd) v(lp) v(ln) v(outp) v(outn) v(key) v(xdut.bank_on) v(xdut.xbank.sp) v(xdut.xbank.sn) v(xdut.xbank.gate) i(vsupply)
.endc
.end
