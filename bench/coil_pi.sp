* off-core multi-spiral coil, lumped pi-model
* shunt capacitance made symmetric so that the seed is the only differential kick
.subckt coil_pi A B VSS coil_nh=38
lcoil A MID {coil_nh*1n}
rseries MID B 45
cfeed A B 20f
cshunt_a A VSS 0.13p
cshunt_b B VSS 0.13p
.ends coil_pi
