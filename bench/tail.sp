fantail tail current with 0.3 V across the tail device, and its settling from EN
.include $ROOT/spice/fantail_tail.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 1 2)
ren en_drive en 1k
xsink iref en_drive 0 iref_sink

xdut vdd iref en tail fantail_tail
vtail tail 0 {vdd - 0.3}

.control
set num_threads=1
let tail_ua = -1
op
let tail_ua = i(vtail)*1e6
if tail_ua <= 0
  echo "tail: no current out of TAIL"
  quit 1
end
echo "tail_ua = $&tail_ua"

* settling from the enable edge, as the whole circuit's quiet run drives it
tran 0.1n 150n
let itail = i(vtail)
let final = -1
meas tran final avg itail from=120n to=150n
if final <= 0
  echo "tail: no settled current after the enable edge"
  quit 1
end
let target = 0.9*final
let t90 = -1
meas tran t90 when itail=target rise=1
if t90 < 20n
  echo "tail: 90 % of the current was not reached"
  quit 1
end
let t_tail90_ns = (t90 - 20n)*1e9
echo "t_tail90_ns = $&t_tail90_ns"
.endc
.end
