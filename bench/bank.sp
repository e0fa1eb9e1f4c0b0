fantail bank loss and capacitance step across the tank at 1 GHz
.param bank_on=1
.include $ROOT/spice/fantail_bank.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vbank bank_drive 0 {bank_on*vdd}
rbank bank_drive bank_on 1k

* tank DC level through 100 kohm each, 5 uS across LP-LN that is taken off below
vtank tank_dc 0 0.45
rtank_p tank_dc lp 100k
rtank_n tank_dc ln 100k

xdut lp ln bank_on en vdd 0 fantail_bank
itest ln lp dc 0 ac 1

.control
set num_threads=1
save v(lp) v(ln)
let g_bias = 1/200e3
let omega = 2*pi*1e9

ac lin 1 1e9 1e9
let g_on_us = -1
let c_on_ff = -1
let y_bank = 1/(v(lp) - v(ln)) - g_bias
let g_on_us = real(y_bank)*1e6
let c_on_ff = imag(y_bank)/omega*1e15
if g_on_us <= 0 | c_on_ff <= 0
  echo "bank: no admittance with the switch on"
  quit 1
end
echo "g_on_us = $&g_on_us"
echo "c_on_ff = $&c_on_ff"
set c_on = $&c_on_ff

alterparam bank_on = 0
reset
ac lin 1 1e9 1e9
let c_off_ff = -1
let y_bank = 1/(v(lp) - v(ln)) - g_bias
let c_off_ff = imag(y_bank)/omega*1e15
if c_off_ff <= 0
  echo "bank: no admittance with the switch off"
  quit 1
end
let c_step_ff = $c_on - c_off_ff
echo "c_off_ff = $&c_off_ff"
echo "c_step_ff = $&c_step_ff"
.endc
.end
