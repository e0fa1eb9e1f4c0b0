.subckt fantail VDD VSS IREF EN RANGE KEY LP LN OUTP OUTN

xctrl EN RANGE KEY ENB ENO BANK_ON VDD VSS fantail_ctrl
xkeep EN RANGE KEY VDD VSS fantail_keep
xtail VDD IREF ENO TAIL_OUT fantail_tail
xcore TAIL LP LN VSS fantail_core
xbank LP LN BANK_ON ENO VDD VSS fantail_bank
xbuf LP LN ENO ENB OUTP OUTN VDD VSS fantail_buf

* estimated wire loads
* routes between the drawn core, the bank, the buffer and the pad taps, 6 fF differential;
* the wiring inside the core, tail and bank comes from their extracted layouts
cwire_lp LP VSS 8f
cwire_ln LN VSS 8f
cwire_tank LP LN 2f
* tail route, about 5 squares of Metal3; the benches read the tail current through it
rwire_tail TAIL_OUT TAIL 0.5
cwire_tail TAIL VSS 5f
cwire_enable ENO VSS 8f
cwire_enable_b ENB VSS 8f

.ends fantail
