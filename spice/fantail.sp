.subckt fantail VDD VSS IREF EN RANGE KEY LP LN OUTP OUTN

xctrl EN RANGE KEY ENB ENO BANK_ON VDD VSS fantail_ctrl
xkeep EN RANGE KEY VDD VSS fantail_keep
xtail VDD IREF ENO TAIL fantail_tail
xcore TAIL LP LN VSS fantail_core
xbank LP LN BANK_ON ENO VDD VSS fantail_bank
xbuf LP LN ENO ENB OUTP OUTN VDD VSS fantail_buf

.ends fantail
