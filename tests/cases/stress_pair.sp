stress reader case: two devices of the top
.subckt fantail a b c vss
xfirst a b vss vss sg13_lv_nmos w=1u l=0.13u
xsecond c b vss vss sg13_lv_pmos w=1u l=0.13u
.ends fantail

xdut a b c 0 fantail
.end
