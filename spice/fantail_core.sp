.subckt fantail_core TAIL LP LN VSS

* stack at ss_cold from the gm/id tables, 250 uA a side at gm/id 14: vgs 0.48 V (L 0.4u)
* plus vsg 0.58 V (L 0.18u) is 1.06 V, over the 0.96 V budget. Longer channels that fit
* cost more tank capacitance than the range allows, so the tail runs at its knee there.

* nmos pair
* 242 uA each at tt, gm/id 14.0 (pmos 14.5); L = 0.4u lowers the threshold
xmn1 LP LN VSS VSS sg13_lv_nmos w=50u l=0.4u ng=8
xmn2 LN LP VSS VSS sg13_lv_nmos w=50u l=0.4u ng=8

* pmos pair, own n-well at TAIL
* the well is tied to TAIL so that the pair has no body effect at ss_cold.
* L = 0.18u and the widths hold both pairs to 280 fF differential, small-signal at tt
xmp1 LP LN TAIL TAIL sg13_lv_pmos w=100u l=0.18u ng=16
xmp2 LN LP TAIL TAIL sg13_lv_pmos w=100u l=0.18u ng=16

.ends fantail_core
