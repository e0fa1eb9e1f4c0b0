fantail control delays and levels, loaded by the blocks it drives
.include $ROOT/spice/fantail_ctrl.sp
.include $ROOT/spice/fantail_keep.sp
.include $ROOT/spice/fantail_tail.sp
.include $ROOT/spice/fantail_bank.sp
.include $ROOT/spice/fantail_buf.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}

* pins through 1 kohm with 100 ps edges
* EN rises at 2 ns and falls at 26 ns, KEY toggles at 6, 10, 18 and 22 ns, RANGE rises at 14 ns
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0)
ren en_drive en 1k
vkey key_drive 0 pwl(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0)
rkey key_drive key 1k
vrange range_drive 0 pwl(0 0 14n 0 14.1n {vdd})
rrange range_drive range 1k

xdut en range key enb eno bank_on vdd 0 fantail_ctrl

* next stages, with the route estimates of the whole circuit
xkeep en range key vdd 0 fantail_keep
xsink iref en_drive 0 iref_sink
xtail vdd iref eno tail fantail_tail
vtail tail 0 {vdd - 0.3}
xbank lp ln bank_on eno vdd 0 fantail_bank
xbuf lp ln eno enb outp outn vdd 0 fantail_buf
vtank tank_dc 0 0.45
rtank_p tank_dc lp 1k
rtank_n tank_dc ln 1k
* route loads of ENO, ENB and BANK_ON in the drawn top, beyond the blocks' own pins
* (the top's flat extraction less the control's, tail's, bank's and buffer's own)
cwire_enable eno 0 30f
cwire_enable_b enb 0 23f
cwire_bank_on bank_on 0 29f

* The extraction ties the filler cells' floating dummy poly and active to ground through
* 1e15 ohm, and those nodes made this run about twenty times slower. 1e12 ohm from every
* node to ground cures it and draws 1 pA at 1 V.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vdd) v(en) v(range) v(key) v(enb) v(eno) v(bank_on)
tran 2p 30n 0 10p
let supply = mean(v(vdd))
let mid = supply/2

* delays from the pin to each output, at half the supply
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
let d5 = -1
let d6 = -1
let d7 = -1
let d8 = -1
let d9 = -1
let d10 = -1
meas tran d1 trig v(en) val=$&mid rise=1 targ v(eno) val=$&mid rise=1
meas tran d2 trig v(en) val=$&mid rise=1 targ v(enb) val=$&mid fall=1
meas tran d3 trig v(key) val=$&mid rise=1 targ v(bank_on) val=$&mid fall=1
meas tran d4 trig v(key) val=$&mid fall=1 targ v(bank_on) val=$&mid rise=1
meas tran d5 trig v(range) val=$&mid rise=1 targ v(bank_on) val=$&mid fall=2
meas tran d6 trig v(key) val=$&mid rise=2 targ v(bank_on) val=$&mid rise=2
meas tran d7 trig v(key) val=$&mid fall=2 targ v(bank_on) val=$&mid fall=3
meas tran d8 trig v(en) val=$&mid fall=1 targ v(eno) val=$&mid fall=1
meas tran d9 trig v(en) val=$&mid fall=1 targ v(enb) val=$&mid rise=1
meas tran d10 trig v(en) val=$&mid fall=1 targ v(bank_on) val=$&mid rise=3
let delays = vector(10)
let delays[0] = d1
let delays[1] = d2
let delays[2] = d3
let delays[3] = d4
let delays[4] = d5
let delays[5] = d6
let delays[6] = d7
let delays[7] = d8
let delays[8] = d9
let delays[9] = d10
if vecmin(delays) <= 0
  echo "ctrl: an output edge is missing"
  quit 1
end
let delay_ns = vecmax(delays)*1e9
echo "delay_ns = $&delay_ns"

* levels 1 ns before each input edge and at the end, on the linearized grid
* ENO and BANK_ON wanted in each state; ENB is the inverse of ENO
set supply_v = "$&supply"
linearize v(eno) v(enb) v(bank_on)
compose want_eno values 0 1 1 1 1 1 1 0
compose want_bank values 1 1 0 1 0 1 0 1
let low = 0.1*$supply_v
let high = 0.9*$supply_v
let grid = time[1] - time[0]
let errors = 0
let k = 0
while k < 8
  let index = floor((1e-9 + 4e-9*k)/grid + 0.5)
  let at_eno = v(eno)[index]
  let at_enb = v(enb)[index]
  let at_bank = v(bank_on)[index]
  if want_eno[k] = 1
    if at_eno < high | at_enb > low
      let errors = errors + 1
    end
  else
    if at_eno > low | at_enb < high
      let errors = errors + 1
    end
  end
  if want_bank[k] = 1
    if at_bank < high
      let errors = errors + 1
    end
  else
    if at_bank > low
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "level_errors = $&errors"
.endc
.end
