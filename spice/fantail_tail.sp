.subckt fantail_tail VDD IREF EN TAIL

* reference diode
* one unit of the mirror, 20 uA from the host sink
xmref IREF IREF VDD VDD sg13_lv_pmos w=12u l=0.35u ng=2

* gate filter
* 3.2 kohm into about 1.8 pF of tail gate gives 6 ns. No switch sits in series with it:
* a pass device there ran near threshold at ss_cold and set a 270 ns time constant.
* drawn over the VDD n-well, hence bn at VDD
xrfilt IREF GATE VDD rppd w=0.5u l=6u

* tail
* 25 units as one device, 6 um fingers; 483 uA with 0.34 V across it at tt. At ss_cold
* the core stack leaves it 0.10 V, so it runs at its knee near 390 uA
xmtail TAIL GATE VDD VDD sg13_lv_pmos w=300u l=0.35u ng=50

* enable pull-ups
* with EN low both ends of the filter sit at VDD and the host sink is off
xmpu1 GATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpu2 IREF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends fantail_tail
