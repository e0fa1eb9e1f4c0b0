.subckt fantail_ctrl EN RANGE ENB ENO BANK_ON BANK_OFF VDD VSS

* pin keepers
* three 10u-long devices in series hold an open pin low and sink 0.8 uA from a pin held high at tt
xkeep_en1 EN VDD keep_en1 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_en2 keep_en1 VDD keep_en2 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_en3 keep_en2 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
xkeep_range1 RANGE VDD keep_range1 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_range2 keep_range1 VDD keep_range2 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_range3 keep_range2 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u

* enables
xenb ENB EN VDD VSS sg13g2_inv_1
* buf_2: ENO fans out to the tail, the bank and both buffer chains
xeno ENO EN VDD VSS sg13g2_buf_2

* bank select
* the bank is held on while EN is low, so its switch nodes rest at VSS and not at VDD, where
* the fast start-up would lift them past 1.5 V before the bias divider settles
xbank_on BANK_ON RANGE EN VDD VSS sg13g2_nand2_1
xbank_off BANK_OFF RANGE VDD VSS sg13g2_buf_1
.ends
