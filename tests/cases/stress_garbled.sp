stress reader case: a netlist cut short
.subckt fantail a y vdd vss
xup y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xdown y a
