* off-core multi-spiral coil, lumped pi-model
* shunt capacitance made symmetric by default so that the seed is the only differential kick
.subckt coil_pi A B VSS coil_nh=38 shunt_a=0.13p shunt_b=0.13p
lcoil A MID {coil_nh*1n}
rseries MID B 45
cfeed A B 20f
cshunt_a A VSS {shunt_a}
cshunt_b B VSS {shunt_b}
.ends coil_pi
