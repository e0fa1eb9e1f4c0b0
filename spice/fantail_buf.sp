.subckt fantail_buf LP LN EN ENB OUTP OUTN VDD VSS

* outp chain, from LN
* three inversions put OUTP high while V(LP) - V(LN) is positive

* coupling and bias
* 55 fF in series with the first-stage gate and miller: 13.2 fF differential at ff_cold
xcoup_p LN in_p cap_cmim w=6u l=6u
* 195 kohm at tt: with its miller share the buffer still leaves 32 kohm or more across the tank
xbias_p first_p in_p VSS rhigh w=0.5u l=60u

* first stage
* l=0.2u gives the most current per gate area at ss_cold; 2u/4u for a gain of 2.5 at ss_cold, 1.3 GHz
xn1_p first_p in_p foot_p VSS sg13_lv_nmos w=2u l=0.2u
xp1_p first_p in_p VDD VDD sg13_lv_pmos w=4u l=0.2u
xfoot_p foot_p EN VSS VSS sg13_lv_nmos w=4u l=0.13u
* off: holds the first stage output, and through the bias resistor its input, at VDD
xhold_p first_p EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* second stage
* no footer: its input rests at VDD when off
* 1.4u/2.8u: its threshold offset sets most of the duty spread; 0.7u/1.4u gave 4 % sigma at ss_cold
xn2_p second_p first_p VSS VSS sg13_lv_nmos w=1.4u l=0.13u
xp2_p second_p first_p VDD VDD sg13_lv_pmos w=2.8u l=0.13u

* output nor
* 1u against two 5u in series: 92 ps rise, 87 ps fall into sg13g2_inv_8 at tt
xn3_p OUTP second_p VSS VSS sg13_lv_nmos w=1u l=0.13u
xn4_p OUTP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp4_p stack_p ENB VDD VDD sg13_lv_pmos w=5u l=0.13u
xp3_p OUTP second_p stack_p VDD sg13_lv_pmos w=5u l=0.13u

* outn chain, from LP
xcoup_n LP in_n cap_cmim w=6u l=6u
xbias_n first_n in_n VSS rhigh w=0.5u l=60u
xn1_n first_n in_n foot_n VSS sg13_lv_nmos w=2u l=0.2u
xp1_n first_n in_n VDD VDD sg13_lv_pmos w=4u l=0.2u
xfoot_n foot_n EN VSS VSS sg13_lv_nmos w=4u l=0.13u
xhold_n first_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn2_n second_n first_n VSS VSS sg13_lv_nmos w=1.4u l=0.13u
xp2_n second_n first_n VDD VDD sg13_lv_pmos w=2.8u l=0.13u
xn3_n OUTN second_n VSS VSS sg13_lv_nmos w=1u l=0.13u
xn4_n OUTN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp4_n stack_n ENB VDD VDD sg13_lv_pmos w=5u l=0.13u
xp3_n OUTN second_n stack_n VDD sg13_lv_pmos w=5u l=0.13u

* cross-coupled keeper
* a fifth of the second stage: a stronger keeper turns each threshold offset into more duty error
* both second-stage outputs rest low when off, so the keeper takes a header, not a footer
xkn_p second_p second_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkp_p second_p second_n keep_head VDD sg13_lv_pmos w=0.6u l=0.13u
xkn_n second_n second_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkp_n second_n second_p keep_head VDD sg13_lv_pmos w=0.6u l=0.13u
xkhead keep_head ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends
