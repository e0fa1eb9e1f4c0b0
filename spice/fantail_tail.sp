.subckt fantail_tail VDD IREF EN ENB TAIL

* reference diode
* one unit of the mirror, 20 uA from the host sink
xmref IREF IREF VDD VDD sg13_lv_pmos w=12u l=0.35u ng=2

* gate filter
* the pass device opens the filter while disabled, so the pull-up alone holds the tail off
xmpass IREF ENB GATE_IN VDD sg13_lv_pmos w=2u l=0.13u ng=1
* 3.2 kohm into about 1.8 pF of tail gate gives 6 ns. A slower filter lets the tank grow from
* round-off to millivolts during the tail's last 10 % in the start-up bench, so keep it short.
* drawn over the VDD n-well, hence bn at VDD
xrfilt GATE_IN GATE VDD rppd w=0.5u l=6u

* tail
* 25 units as one device, 6 um fingers; 483 uA with 0.34 V across it at tt. At ss_cold
* the core stack leaves it 0.10 V, so it runs at its knee near 395 uA
xmtail TAIL GATE VDD VDD sg13_lv_pmos w=300u l=0.35u ng=50

* enable pull-ups
xmpu1 GATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpu2 IREF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends fantail_tail
