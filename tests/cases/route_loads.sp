* a flat top cell over four small blocks; every block capacitor appears again in the top,
* with the blocks' inner nets renamed as a flat extraction names them

.subckt fantail_core TAIL LP LN VSS
X0 TAIL LN LP TAIL sg13_lv_pmos w=6.25u l=0.18u m=16
C0 LP LN 9f
C1 LP TAIL 14f
C2 LN TAIL 14f
C3 LP VSS 8f
C4 LN VSS 8f
C5 TAIL VSS 3f
.ends fantail_core

.subckt fantail_tail VDD IREF EN TAIL
C0 TAIL VDD 2f
C1 IREF VDD 1f
C2 TAIL EN 0.5f
.ends fantail_tail

.SUBCKT fantail_bank LP LN
+ BANK_ON EN VDD VSS
X1 delay VSS cap_cmim l=2u w=2u
C0 LP sp 20f
C1 LN sn 20f
C2 LP LN 1f
C3 sp VSS 5f
C4 BANK_ON VSS 2f
.ENDS fantail_bank

.subckt fantail_buf LP LN EN ENB OUTP OUTN VDD VSS
c0 lp vdd 3e-15
c1 ln vdd 3e-15
C2 LP OUTN 0.5f
C3 LN OUTP 0.5f
C4 OUTP VSS 4f
.ends fantail_buf

.subckt fantail VDD VSS IREF EN RANGE KEY
+ LP LN OUTP OUTN
X0 TAIL LN LP TAIL sg13_lv_pmos w=6.25u l=0.18u m=16
* core
Ccore0 LP LN 9f
Ccore1 LP TAIL 14f
Ccore2 LN TAIL 14f
Ccore3 LP VSS 8f
Ccore4 LN VSS 8f
Ccore5 TAIL VSS 3f
* tail
Ctail0 TAIL VDD 2f
Ctail1 IREF VDD 1f
Ctail2 TAIL ENO 0.5f
* bank
Cbank0 LP xbank/sp 20f
Cbank1 LN xbank/sn 20f
Cbank2 ln lp 1f
Cbank3 xbank/sp VSS 5f
Cbank4 BANK_ON VSS 2f
* buffer
Cbuf0 LP VDD 3e-15
Cbuf1 LN VDD 3e-15
Cbuf2 LP OUTN 0.5f
Cbuf3 LN OUTP 0.5f
Cbuf4 OUTP VSS 4f
* routes
Croute0 LP VSS 6f
Croute1 LP ENO 1f
Croute2 TAIL lp 1f
Croute3 LN 0 6.9f
Croute4 LN untied_substrate 1.2f
Croute5 LP LN 2f
Croute6 LN
+ LP 0.5f
Croute7 TAIL VSS 4f
Croute8 ENO VSS 8f
.ends fantail
