.subckt level_shifter in out force_lo force_hi vddl vddh vss

* INPUT INVERTER
xmn_inv inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one shifter gate only
xmp_inv inb in vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rise matched to the fall

* PULL-DOWNS
xmn_set xb in vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 110 uA from a 1.08 V gate at ss -40 C, 5x the limiter
xmn_rst x inb vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmn_set

* LIMITED PULL-UPS
xmp_lim1 p1 vss vddh vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L 5 caps the fight current near 20 uA
xmp_lim2 p2 vss vddh vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp_lim1
xmp_cc1 xb x p1 vddh sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L 0.5 for 3.6 V across d-s when off
xmp_cc2 x xb p2 vddh sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp_cc1

* SAFE-STATE FORCING
* force_hi reaches its NMOS through an RC, so that a line forced high (a through path) rises 20 to 65 ns
* after the lines forced low (the pads) have started to fall, and no T bit has both paths on.
xmn_flo x force_lo vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; full VDDH gate, 20x the limiter
xr_late force_hi late vss rhigh w=0.5u l=15u b=9 ; 500 kohm with xc_late
xc_late late vss cap_cmim w=13u l=13u ; 0.25 pF
xmn_fhi xb late vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmn_flo

* DRIVER
xmn_pre xd x vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the latch node
xmp_pre xd x vddh vddh sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about twice the NMOS for equal edges
xmn_out out xd vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 1 kohm against a 10 kohm gate resistor
xmp_out out xd vddh vddh sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmn_out

* WIRE LOADS
* The gate line from out to the core is estimated where the drivers are placed.
cw_x x vss 2f ; wire estimate
cw_xb xb vss 2f ; wire estimate
cw_late late vss 2f ; wire estimate

.ends level_shifter
