fantail buffer self-bias loop from current injections at its operating point
.param range_sel=0 coil_nh=31
.include $ROOT/spice/fantail.sp
.include $ROOT/bench/coil_pi.sp
.include $ROOT/bench/fixture.sp

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {range_sel*vdd}
rrange range_drive range 1k
vkey key_drive 0 0
rkey key_drive key 1k
xsink iref en_drive 0 iref_sink

xdut vdd 0 iref en range key lp ln outp outn fantail
xcoil lp ln 0 coil_pi coil_nh={coil_nh}
xload_p outp 0 class_e_load vsup={vdd}
xload_n outn 0 class_e_load vsup={vdd}

* test currents into each first stage's input and output, one at a time
iinj_in_p 0 xdut.xbuf.in_p dc 0 ac 0
iinj_first_p 0 xdut.xbuf.first_p dc 0 ac 0
iinj_in_n 0 xdut.xbuf.in_n dc 0 ac 0
iinj_first_n 0 xdut.xbuf.first_n dc 0 ac 0

.control
set num_threads=1
save v(xdut.xbuf.in_p) v(xdut.xbuf.first_p) v(xdut.xbuf.in_n) v(xdut.xbuf.first_n)
foreach side p n
  foreach node in first
    alter @iinj_{$node}_{$side}[acmag] = 1
    ac dec 20 1e5 2e10
    wrdata loop_{$side}_{$node}.dat v(xdut.xbuf.in_{$side}) v(xdut.xbuf.first_{$side})
    alter @iinj_{$node}_{$side}[acmag] = 0
  end
end
.endc
.end
