.subckt vddl_detect det vddl vddh vss

* LIMITER COPY
* The shifters' own fight in small: det rises when this pull-down, at 1/7.3 of a shifter's, can no longer
* beat a quarter of a shifter's limiter current. The trip then follows the level at which a shifter stops
* switching over process, temperature and VDDH. It has no hysteresis of its own: a bypass of one limiter
* while det was high gave 30 mV, and its loop tripled the time of every operating point of the line. A
* glitch of det near the trip only resets and forces the safe state, and the Schmitt trigger of the reset
* has hysteresis of its own.
xmp_limit1 limit1 vss vddh vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the shifter's limiter, four in series for a quarter of its current
xmp_limit2 limit2 vss limit1 vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp_limit1
xmp_limit3 limit3 vss limit2 vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp_limit1
xmp_limit4 limit4 vss limit3 vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp_limit1
xmp_cross sense vss limit4 vddh sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the shifter's cross-coupled device, held on

* PULL-DOWN COPY
xmn_pull1 sense vddl pull vss sg13_hv_nmos w=1.1u l=0.6u as=0.37p ad=0.37p ps=2.88u pd=2.88u ; with xmn_pull2, the shifter's W 4 L 0.6 pull-down at 1/7.3
xmn_pull2 pull vddl vss vss sg13_hv_nmos w=1.1u l=0.6u as=0.37p ad=0.37p ps=2.88u pd=2.88u ; as xmn_pull1

* OUTPUT
xmn_inv sense_n sense vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near half VDDH
xmp_inv sense_n sense vddh vddh sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmn_inv
xmn_out det sense_n vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 16 force gates, the reset dump and 70 fF of wire
xmp_out det sense_n vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rise matched to the fall

* WIRE LOADS
cw_limit1 limit1 vss 1f ; wire estimate
cw_limit2 limit2 vss 1f ; wire estimate
cw_limit3 limit3 vss 1f ; wire estimate
cw_limit4 limit4 vss 1f ; wire estimate
cw_pull pull vss 1f ; wire estimate
cw_sense sense vss 2f ; wire estimate
cw_sense_n sense_n vss 2f ; wire estimate

.ends vddl_detect
