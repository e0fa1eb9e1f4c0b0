fantail start-up and steady state from the enable edge
.param range_sel=0 coil_nh=38
.param t_en=20n t_seed=1 q_seed=0
.param shunt_a=0.13p shunt_b=0.13p
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
vcoil_nh coil_nh 0 {coil_nh}

* pins through 1 kohm with 100 ps edges
ven en_drive 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
ren en_drive en 1k
vrange range_drive 0 {range_sel*vdd}
rrange range_drive range 1k
vkey key_drive 0 0
rkey key_drive key 1k
xsink iref en_drive 0 iref_sink

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh} shunt_a={shunt_a} shunt_b={shunt_b}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

* 1 mV differential seed: charge of the 0.644 pF tank in 20 ps
iseed ln lp pwl(0 0 {t_seed} 0 {t_seed+1p} {q_seed/20p} {t_seed+21p} {q_seed/20p} {t_seed+22p} 0)

* quiet until the seed: 50 ohm across the tank, released over 10 ps just before it.
* the symmetric deck otherwise grows from round-off (1e-14 V) to full swing before
* the tail reaches 90 %, and the seed would start nothing.
bquiet lp ln i = v(lp,ln) * 20m * (time < {t_seed-10p} ? 1 : (time < {t_seed} ? ({t_seed} - time)/10p : 0))

* trapezoidal steps of up to 10 ps at reltol 1e-3. Halving the step moved the carrier by
* +0.03 % and every other figure by under 2 % of its room (tt with 31 nH, ss_cold with
* 38 nH, range 0). With 20 ps a duty read from two edge pairs can be off by 0.4 %.
.option method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(lp) v(ln) v(outp) v(outn) i(vsupply) v(coil_nh) v(xdut.xbank.sp) v(xdut.xbank.sn) v(xdut.xbank.gate) v(xdut.tail) v(xdut.xbuf.in_p) v(xdut.xbuf.first_p) v(xdut.xbuf.in_n) v(xdut.xbuf.first_n)

* quiet run
* The extracted top has no element to read the tail current through, so the seed waits
* until the tail node is within 1 % of its settled level.
tran 0.2n 200n
let tail = v(xdut.tail)
let tail_final = -1
meas tran tail_final avg tail from=160n to=200n
if tail_final <= 0
  echo "tran: the tail node was not measured"
  quit 1
end
let tail99 = 0.99*tail_final
let t_tail = -1
meas tran t_tail when tail=tail99 rise=1
if t_tail < 0
  echo "tran: the tail node never settled"
  quit 1
end
let t_seed_ns = (t_tail - 20n)*1e9
set seed_at = "$&t_tail"
echo "t_seed_ns = $&t_seed_ns"
let tail_v = tail_final
echo "tail_v = $&tail_v"

* buffer self-bias, settled once each first stage's input is within 10 mV of its output
let bias_p = abs(v(xdut.xbuf.first_p) - v(xdut.xbuf.in_p))
let bias_n = abs(v(xdut.xbuf.first_n) - v(xdut.xbuf.in_n))
let bias_end_p = -1
let bias_end_n = -1
meas tran bias_end_p max bias_p from=180n to=200n
meas tran bias_end_n max bias_n from=180n to=200n
if bias_end_p < 0 | bias_end_n < 0 | bias_end_p > 0.005 | bias_end_n > 0.005
  echo "tran: the buffer bias is not settled at the end of the quiet run"
  quit 1
end
let t_bias_p = -1
let t_bias_n = -1
meas tran t_bias_p when bias_p=0.01 cross=last
meas tran t_bias_n when bias_n=0.01 cross=last
if t_bias_p < 20n | t_bias_n < 20n
  echo "tran: the buffer bias was not measured"
  quit 1
end
let t_bias_ns = ((t_bias_p + t_bias_n + abs(t_bias_p - t_bias_n))/2 - 20n)*1e9
echo "t_bias_ns = $&t_bias_ns"
alterparam t_seed = $seed_at
alterparam q_seed = 0.644f
reset

* measured run. The windows start at 140 ns, 77 ns after the slowest 90 % point. Against
* a 300 ns run read from 200 ns over 80 periods with equal steps (ss_cold, 38 nH, range 1),
* the carrier moved by 0.001 % and the amplitude by 0.02 mV.
tran 2p 220n 0 10p
let vd = v(lp) - v(ln)
let vdabs = abs(vd)
* the seed must dominate at release. The enable edge itself kicks the tank where the coil's
* shunt capacitances differ, so that kick is printed, and the check looks at the 10 ns before
* the seed, by which time the kick has decayed through the tank and the hold resistor.
let edge_max = 1
meas tran edge_max max vdabs from=1n to=$seed_at
let edge_kick_mv = edge_max*1e3
echo "edge_kick_mv = $&edge_kick_mv"
let release_from = $seed_at - 10n
let pre_max = 1
meas tran pre_max max vdabs from=$&release_from to=$seed_at
let pre_seed_mv = pre_max*1e3
echo "pre_seed_mv = $&pre_seed_mv"
if pre_max > 1e-4
  echo "tran: the tank moved before the seed"
  quit 1
end

let hi_a = -1
let lo_a = 1
let hi_b = -1
let lo_b = 1
meas tran hi_a max vd from=140n to=180n
meas tran lo_a min vd from=140n to=180n
meas tran hi_b max vd from=180n to=220n
meas tran lo_b min vd from=180n to=220n
let amp_a = (hi_a - lo_a)/2
let amp_b = (hi_b - lo_b)/2
let amp = (amp_a + amp_b)/2
if amp < 1e-3
  echo "tran: no oscillation"
  quit 1
end
if abs(amp_a - amp_b) > 0.01*amp
  echo "tran: the last 100 ns are not flat"
  quit 1
end
let amp_mv = amp*1e3
echo "amp_mv = $&amp_mv"

let target = 0.9*amp
let t90 = -1
meas tran t90 when vd=target rise=1 from=$seed_at
if t90 < 0
  echo "tran: 90 % never reached"
  quit 1
end
let t90_ns = (t90 - 20n)*1e9
echo "t90_ns = $&t90_ns"

* carrier and duty, 40 periods from 160 ns
let supply = mean(v(vdd))
let mid = supply/2
let coil = mean(v(coil_nh))
let rise_p1 = -1
let rise_p41 = -1
let fall_p1 = -1
let fall_p41 = -1
let rise_n1 = -1
let fall_n1 = -1
let fall_n41 = -1
let rise_n41 = -1
meas tran rise_p1 when v(outp)=$&mid rise=1 from=160n
meas tran rise_p41 when v(outp)=$&mid rise=41 from=160n
meas tran fall_p1 when v(outp)=$&mid fall=1 from=$&rise_p1
meas tran fall_p41 when v(outp)=$&mid fall=1 from=$&rise_p41
meas tran rise_n1 when v(outn)=$&mid rise=1 from=160n
meas tran rise_n41 when v(outn)=$&mid rise=41 from=160n
meas tran fall_n1 when v(outn)=$&mid fall=1 from=$&rise_n1
meas tran fall_n41 when v(outn)=$&mid fall=1 from=$&rise_n41
if rise_p1 < 0 | rise_p41 < 0 | fall_p1 < 0 | fall_p41 < 0
  echo "tran: OUTP does not toggle"
  quit 1
end
if rise_n1 < 0 | rise_n41 < 0 | fall_n1 < 0 | fall_n41 < 0
  echo "tran: OUTN does not toggle"
  quit 1
end
let period = (rise_p41 - rise_p1)/40
let fout = 1/period
let f_design = 1e9*sqrt(38/coil)
let fout_ghz = fout/1e9
let fout_err_pct = (fout/f_design - 1)*100
let duty_pct = 50*((fall_p1 - rise_p1) + (fall_p41 - rise_p41))/period
let period_n = (rise_n41 - rise_n1)/40
let duty_n_pct = 50*((fall_n1 - rise_n1) + (fall_n41 - rise_n41))/period_n
echo "fout_ghz = $&fout_ghz"
echo "fout_err_pct = $&fout_err_pct"
echo "duty_pct = $&duty_pct"
echo "duty_n_pct = $&duty_n_pct"

* output levels, last 80 ns
let outp_hi = -10
let outp_lo = 10
let outn_hi = -10
let outn_lo = 10
meas tran outp_hi max v(outp) from=140n to=220n
meas tran outp_lo min v(outp) from=140n to=220n
meas tran outn_hi max v(outn) from=140n to=220n
meas tran outn_lo min v(outn) from=140n to=220n
if outp_hi < -5 | outp_lo > 5 | outn_hi < -5 | outn_lo > 5
  echo "tran: output levels not measured"
  quit 1
end
let out_high_pct = 50*(outp_hi + outn_hi - abs(outp_hi - outn_hi))/supply
let out_low_pct = 50*(outp_lo + outn_lo + abs(outp_lo - outn_lo))/supply
echo "out_high_pct = $&out_high_pct"
echo "out_low_pct = $&out_low_pct"

* supply power, last 80 ns
let supply_current = 1
meas tran supply_current avg i(vsupply) from=140n to=220n
if supply_current > 0
  echo "tran: supply current not measured"
  quit 1
end
let power_mw = -supply_current*supply*1e3
echo "power_mw = $&power_mw"

* bank switch, largest voltage across two terminals
let vs_p = v(xdut.xbank.sp)
let vs_n = v(xdut.xbank.sn)
let vs_g = v(xdut.xbank.gate)
let vds = vecmax(abs(vs_p - vs_n))
let vgd = vecmax(abs(vs_g - vs_p))
let vgs = vecmax(abs(vs_g - vs_n))
let vdb = vecmax(abs(vs_p))
let vsb = vecmax(abs(vs_n))
let vgb = vecmax(abs(vs_g))
let switch_vmax_v = vds
foreach term vgd vgs vdb vsb vgb
  let switch_vmax_v = (switch_vmax_v + $term + abs(switch_vmax_v - $term))/2
end
echo "switch_vmax_v = $&switch_vmax_v"
.endc
.end
