.subckt fantail_keep EN RANGE KEY VDD VSS

* pin keepers
* three 10u-long devices in series hold an open pin low and sink 0.8 uA from a pin held high at tt
xkeep_en1 EN VDD keep_en1 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_en2 keep_en1 VDD keep_en2 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_en3 keep_en2 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
xkeep_range1 RANGE VDD keep_range1 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_range2 keep_range1 VDD keep_range2 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_range3 keep_range2 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
xkeep_key1 KEY VDD keep_key1 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_key2 keep_key1 VDD keep_key2 VSS sg13_lv_nmos w=0.15u l=10u
xkeep_key3 keep_key2 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
.ends
