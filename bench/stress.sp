fantail device stress over the enable, keying and disable edges
.param range_sel=0 coil_nh=38

* timing. t_settle runs from the enable edge to the first KEY edge: the carrier is within
* 2 % of its settled swing 30 ns after the enable edge (ff_cold, 38 nH). The disable edge's peak
* follows the carrier phase; moving t_off by 0.1 to 0.7 ns read 1.432 to 1.451 V against
* 1.4535 V here (ff_cold, 38 nH, extracted top, scratch runs not kept).
.param t_en=10n t_kick=2n t_settle=60n t_symbol=20n t_after=40n t_edge=100p
.param t_key={t_en + t_settle}
.param t_off={t_key + 5*t_symbol}
.param t_stop={t_off + t_after}
.csparam t_stop={t_stop}

.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}

* pins through 1 kohm. EN rises at t_en and falls at t_off; KEY rises at t_key and
* toggles every t_symbol, five edges, so the disable edge finds the bank in its other state.
ven en_drive 0 pulse(0 {vdd} {t_en} {t_edge} {t_edge} {t_off - t_en - t_edge} 1)
ren en_drive en 1k
vrange range_drive 0 {range_sel*vdd}
rrange range_drive range 1k
vkey key_drive 0 pwl(0 0 {t_key} 0 {t_key + t_edge} {vdd}
+ {t_key + t_symbol} {vdd} {t_key + t_symbol + t_edge} 0
+ {t_key + 2*t_symbol} 0 {t_key + 2*t_symbol + t_edge} {vdd}
+ {t_key + 3*t_symbol} {vdd} {t_key + 3*t_symbol + t_edge} 0
+ {t_key + 4*t_symbol} 0 {t_key + 4*t_symbol + t_edge} {vdd})
rkey key_drive key 1k
xsink iref en_drive 0 iref_sink

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

* 0.2 V differential kick, 0.13 pC in 50 ps, t_kick after the enable edge
ikick ln lp pwl(0 0 {t_en + t_kick} 0 {t_en + t_kick + 1p} 2.6m {t_en + t_kick + 51p} 2.6m {t_en + t_kick + 52p} 0)

* trapezoidal steps of up to 10 ps at reltol 1e-3. Against gear steps of up to 5 ps at
* reltol 1e-4 the figure moved by 0.2 mV (ff_cold, 38 nH, extracted top, scratch runs); steps
* of up to 20 ps read it 11 mV low.
.option method=trap reltol=1e-3
.control
set num_threads=1

* record only the nodes that the top's transistors touch, as the stress reader lists them
* from the netlist signoff runs, run.sp in this folder. A failed listing leaves no script,
* and source then stops the run.
shell PYTHONPATH=$ROOT python3 -m fantail.stress --probes run.sp stress_probes.sp
source stress_probes.sp
save $stress_probes

tran 2p $&t_stop 0 10p
write stress.raw
.endc
.end
