* host bias sink: 20 uA nmos mirror with real compliance, off while the host enable is low
.subckt iref_sink IREF HOST_EN VSS
iset BIAS_SUPPLY REF 20u
vbias_supply BIAS_SUPPLY VSS 1.2
xmref REF REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xmout IREF REF SINK VSS sg13_lv_nmos w=4u l=1u ng=1
xmgate SINK HOST_EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends iref_sink

* class-E driver input: one inverter on its own supply into 100 fF
.subckt class_e_load IN VSS vsup=1.2
vload_supply LOAD_VDD VSS {vsup}
xinv OUT IN LOAD_VDD VSS sg13g2_inv_8
cload OUT VSS 100f
.ends class_e_load
