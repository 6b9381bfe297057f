.subckt por rst_n det vddl vddh vss

* RC DELAY
xr_delay vddl node vss rhigh w=0.5u l=41.6u b=19 ; 2.5 Mohm with 4 pF for tau 10 us
xc_delay node vss cap_cmim w=52u l=52u ; 4 pF, MIM keeps the node linear

* DISCHARGE
* xmp_dump conducts once the node stands a threshold above VDDL, so it follows a falling VDDL down to
* about 0.35 V even with VDDH absent. It replaces the kit's dpantenna diode into vddl, whose drop was
* always the larger and whose series resistance, with no capacitance inside, stopped ngspice on timestep.
xmp_dump vss vddl node node sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 pF down in well under 1 us

* VDDL SENSE
* det is high while VDDL is below the level at which the shifters switch, so it holds the node low on a
* slow VDDL ramp and empties it in a partial dip. It reaches xmn_dump through an RC so that reset, which
* turns the controller's through lines on, comes after det has taken the pad lines down.
xr_late det late vss rhigh w=0.5u l=15u b=9 ; 500 kohm with xc_late, about 40 ns to the NMOS threshold at tt
xc_late late vss cap_cmim w=13u l=13u ; 0.25 pF
xmn_dump node late vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 pF in a few ns from a VDDH gate

* VDDH SENSE
* The node is held low until the divider tap turns xmn_sense on, at VDDH 2.0 to 2.75 V over the corners
* and crossings, clear of 3.0 V with room for mismatch.
xr_top vddh tap vss rhigh w=0.5u l=30.8u b=9 ; 1.0 Mohm, 2.3 uA at VDDH 3.3 V with xr_bottom
xr_bottom tap vss vss rhigh w=0.5u l=11.9u b=9 ; 405 kohm, sets the trip
xmn_sense hold tap vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 8 um2 for a small threshold spread
xr_hold vddl hold vss rhigh w=0.5u l=40u b=9 ; 1.2 Mohm, 1 uA from VDDL once VDDH is up
xmn_hold node hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks far more than the 0.5 uA of xr_delay

* SCHMITT TRIGGER
xmp_s1 upper node vddl vddl sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.5 slows the crowbar on a slow input
xmp_s2 trig node upper vddl sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_s1
xmp_sf upper trig vss vddl sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, lifts the falling threshold to half VDDL
xmn_s1 lower node vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_s1
xmn_s2 trig node lower vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_s1
xmn_sf lower trig vddl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the rising threshold
* The trigger output is pulled up with VDDL so that it wakes in reset. Without it, a node left between
* the two thresholds after a dip kept the old released state.
xc_wake vddl trig cap_cmim w=7u l=7u ; 74 fF, ten times the node's own load

* OUTPUT
xmn_out rst_n trig vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two flip-flop inputs
xmp_out rst_n trig vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rise matched to the fall

* WIRE LOADS
cw_node node vss 5f ; wire estimate
cw_hold hold vss 2f ; wire estimate
cw_late late vss 2f ; wire estimate
cw_upper upper vss 1f ; wire estimate, which also stops ngspice losing its step as the trigger flips at ss_cold
cw_lower lower vss 1f ; wire estimate

.ends por
