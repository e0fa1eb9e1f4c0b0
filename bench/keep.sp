fantail pin keepers with the pins held high through 1 kOhm and at 0.3 V
.include $ROOT/spice/fantail_keep.sp

vsupply vdd 0 {vdd}

* pins high through the host's 1 kOhm
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd}
rrange range_drive range 1k
vkey key_drive 0 {vdd}
rkey key_drive key 1k
xhigh en range key vdd 0 fantail_keep

* pins at 0.3 V, below an input's threshold
ven_low en_low 0 0.3
vrange_low range_low 0 0.3
vkey_low key_low 0 0.3
xlow en_low range_low key_low vdd 0 fantail_keep

.control
set num_threads=1
let high_en = -1
let high_range = -1
let high_key = -1
let low_en = -1
let low_range = -1
let low_key = -1
op
let high_en = -i(ven)*1e6
let high_range = -i(vrange)*1e6
let high_key = -i(vkey)*1e6
let low_en = -i(ven_low)*1e9
let low_range = -i(vrange_low)*1e9
let low_key = -i(vkey_low)*1e9
if high_en <= 0 | high_range <= 0 | high_key <= 0 | low_en <= 0 | low_range <= 0 | low_key <= 0
  echo "keep: a pin sinks no current"
  quit 1
end

let pin_max_ua = high_en
if high_range > pin_max_ua
  let pin_max_ua = high_range
end
if high_key > pin_max_ua
  let pin_max_ua = high_key
end
let pin_low_na = low_en
if low_range < pin_low_na
  let pin_low_na = low_range
end
if low_key < pin_low_na
  let pin_low_na = low_key
end
echo "pin_max_ua = $&pin_max_ua"
echo "pin_low_na = $&pin_low_na"
.endc
.end
