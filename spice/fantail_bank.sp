.subckt fantail_bank LP LN BANK_ON EN VDD VSS

* fixed tank cap
* trimmed on the typical kicked run to 1.000 GHz with 38 nH; 13.5 fF is all the
* core's large-signal capacitance leaves of the 0.644 pF range-0 tank
xcfix LP LN cap_cmim w=3u l=3u

* switched branch
* 413 fF each, sized on the typical kicked run for a range ratio of 1.15; the step the
* running tank sees is about 20 % below the small-signal one
xcp LP SP cap_cmim w=16.6u l=16.6u
xcn LN SN cap_cmim w=16.6u l=16.6u
* 30u keeps the on-state loss across the tank under 65 uS at ss_hot; the odd finger
* count loads SP and SN alike
xsw SP BANK_ON SN VSS sg13_lv_nmos w=30u l=0.13u ng=5

* switch nodes to ground while on
xpdp SP BANK_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpdn SN BANK_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* mid-supply bias while off
* 2 x 30 kohm, 20 uA at tt, flows only with EN high and the bank off
xdtop VDD BANK_ON TOP VDD sg13_lv_pmos w=1u l=0.13u
xrtop TOP MID VSS rhigh w=0.5u l=9.2u
xrbot MID BOT VSS rhigh w=0.5u l=9.2u
xdbot BOT EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* feeds
* 40 kohm each, an estimated 12 uS of tank loss while off
xrfp MID SP VSS rhigh w=0.5u l=12.3u
xrfn MID SN VSS rhigh w=0.5u l=12.3u

* with EN low the control holds BANK_ON high, so SP and SN rest at VSS. After EN the tank's
* common-mode rise lifts them through the MIMs toward mid-supply, and the divider settles them
* there (about 20 ns by hand estimate) before the tank reaches full swing.

.ends
