* fantail_buf
.subckt fantail_buf LP LN EN ENB OUTP OUTN VDD VSS
.ends
