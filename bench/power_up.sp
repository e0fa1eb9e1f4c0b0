fantail power-up with EN and RANGE left open
.param range_sel=0 coil_nh=38
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

* supply ramps in 2 us; the pins are wired to nothing but the IP, the host sink is off
vsupply vdd 0 pwl(0 0 2u {vdd})
vhost_en host_en 0 0
xsink iref host_en 0 iref_sink

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

.control
set num_threads=1
save i(vsupply) v(vdd) v(en) v(outp) v(outn) v(lp) v(ln) v(xload_p.out) v(xload_n.out) v(xload_p.load_vdd)
tran 5n 10u
let supply_current = 1
meas tran supply_current avg i(vsupply) from=9u to=10u
if supply_current > 1e-6
  echo "power_up: supply current not measured or sourcing"
  quit 1
end
let power_up_ua = -supply_current*1e6
echo "power_up_ua = $&power_up_ua"

let supply = v(vdd)[length(v(vdd)) - 1]
let outp_max = -10
let outn_max = -10
let en_max = -10
meas tran outp_max max v(outp) from=0 to=10u
meas tran outn_max max v(outn) from=0 to=10u
meas tran en_max max v(en) from=0 to=10u
if outp_max < -5 | outn_max < -5 | en_max < -5
  echo "power_up: pin levels not measured"
  quit 1
end
let out_max_pct = 50*(outp_max + outn_max + abs(outp_max - outn_max))/supply
let en_open_pct = 100*en_max/supply
echo "out_max_pct = $&out_max_pct"
echo "en_open_pct = $&en_open_pct"

* the class-E inverters, on their own supply from the start, must never see a pulse
let load_supply = mean(v(xload_p.load_vdd))
let loadp_min = 10
let loadn_min = 10
meas tran loadp_min min v(xload_p.out) from=0 to=10u
meas tran loadn_min min v(xload_n.out) from=0 to=10u
if loadp_min > 5 | loadn_min > 5
  echo "power_up: class-E inverter outputs not measured"
  quit 1
end
let classe_min_pct = 50*(loadp_min + loadn_min - abs(loadp_min - loadn_min))/load_supply
echo "classe_min_pct = $&classe_min_pct"

let tank = abs(v(lp) - v(ln))
let tank_max = -1
meas tran tank_max max tank from=9u to=10u
let tank_mv = tank_max*1e3
echo "tank_mv = $&tank_mv"
.endc
.end
