stress reader case: a pumped gate inside the top
.subckt inverter in out vdd vss
xup out in vdd vdd sg13_lv_pmos w=2u l=0.13u
mdown out in vss vss stand_n w=1u l=0.13u
.ends inverter

.subckt pump out vss
vboost gate vss pwl(0 0 2n 0 3n 1.9)
xhot out gate vss vss sg13_lv_nmos w=1u l=0.13u
.ends pump

.subckt fantail a y vdd vss
xfirst a mid vdd vss inverter
xsecond mid y vdd vss inverter
xpump y vss pump
.ends fantail

* kit stand-ins, so that ngspice runs the case without the kit
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
mstand d g s b stand_n w={w} l={l}
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
mstand d g s b stand_p w={w} l={l}
.ends sg13_lv_pmos
.model stand_n nmos level=1
.model stand_p pmos level=1

vsupply vdd 0 1.2
vin a 0 pulse(0 1.2 1n 100p 100p 2n 5n)
xdut a y vdd 0 fantail

* a host device outside the top, which the reader leaves out
vhost host 0 3
xhost host host 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
source stress_probes.sp
save $stress_probes
tran 10p 6n
write stress.raw
.endc
.end
