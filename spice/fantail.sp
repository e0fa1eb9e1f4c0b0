.subckt fantail VDD VSS IREF EN RANGE LP LN OUTP OUTN

xctrl EN RANGE ENB ENO BANK_ON BANK_OFF VDD VSS fantail_ctrl
xtail VDD IREF ENO ENB TAIL fantail_tail
xcore TAIL LP LN VSS fantail_core
xbank LP LN BANK_ON BANK_OFF ENO VDD VSS fantail_bank
xbuf LP LN ENO ENB OUTP OUTN VDD VSS fantail_buf

* estimated wire loads
* tank nodes: pair drains, bank and buffer taps and the pads, 12 fF differential in all
cwire_lp LP VSS 14f
cwire_ln LN VSS 14f
cwire_tank LP LN 5f
cwire_tail TAIL VSS 20f
cwire_enable ENO VSS 8f
cwire_enable_b ENB VSS 8f

.ends fantail
