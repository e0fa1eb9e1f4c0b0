fantail tail current with 0.3 V across the tail device
.include $ROOT/spice/fantail_tail.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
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
.endc
.end
