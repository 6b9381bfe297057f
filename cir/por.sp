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

* RAMP-END DETECTOR
* Reset is also held while either supply still rises at a 1 ms ramp's rate, since a sense threshold under
* a supply's minimum is crossed long before 90% of a supply at the top of its range. The mirrors pull ramp
* down against xr_ramp while the slope current lasts, and ramp_n then holds rst_n low. After a ramp the
* diode's current decays as 1/t, and reaching xr_ramp's share takes tens of microseconds, so ramp_n acts at
* the output, where the RC's 6 to 15 us does not add to it.
xc_slope_l1 vddl slope_l cap_cmim w=58u l=58u ; 5 pF, with xc_slope_l2 10.8 nA on a 1 ms ramp to 1.08 V
xc_slope_l2 vddl slope_l cap_cmim w=58u l=58u ; 5 pF, two as the kit's MIM stops at 8 pF
xmn_diode_l slope_l slope_l vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 um2 for a mirror mismatch of some 10%, hv for a leak of pA at 125 C
* A fast VDDL fall drives slope_l far under its rest, and on a slow recovery the diode then needs most of the
* ramp to reach its slope current. While det is high, xmn_track_l and xr_track pull slope_l up to VDDL, so on
* a slow recovery the diode is already on when det falls and the slope current takes over. xr_track makes
* this take some 30 us, so that a dip of a few microseconds that comes back fast leaves the node under its
* rest and the detector does not hold reset after it. A follower that gives the diode a standing bias of
* about 1 nA was not used, because near its rest it refills the node with a time constant of C*n*Vt/I, some
* 0.4 ms, and the fast return of a dip would still lift the node far above its rest.
xmn_track_l vddl late track vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hv for a VDDH gate
xr_track track slope_l vss rhigh w=0.5u l=50u b=19 ; 3 Mohm, 33 us with the node's 11 pF
xmn_mirror_l pull slope_l vss vss sg13_hv_nmos w=184u l=2u ng=8 as=48.8p ad=44.2p ps=50.3u pd=3.84u ; 92 times the diode, 1 uA on a 1 ms ramp
xc_slope_h vddh slope_h cap_cmim w=52u l=52u ; 4 pF, 12 nA on a 1 ms ramp to 3.0 V
xmn_diode_h slope_h slope_h vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmn_diode_l
xmn_mirror_h pull slope_h vss vss sg13_hv_nmos w=224u l=2u ng=8 as=59.4p ad=53.8p ps=60.2u pd=3.84u ; 112 times the diode, as xmn_mirror_l
* The mirrors reach ramp only while reset is asserted, so that supply ripple in use cannot reset the chip.
xmn_enable ramp armed pull vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on from armed at VDDL
* xr_ramp is p+ poly alone, whose value moves a few percent over temperature, where rhigh falls 30% from
* 27 to 125 C and let the detector go early on a hot 1 ms ramp.
xr_ramp_a vddl rmid vss rppd w=0.5u l=49u b=29 ; 757 kohm
xr_ramp_b rmid ramp vss rppd w=0.5u l=49u b=29 ; 757 kohm, 1.5 Mohm in all, 0.4 uA at the inverter threshold
* xmp_snap adds a fifth to xr_ramp's current once ramp_n falls, so that ramp, which drifts at some mV/us as
* the diode current decays, crosses the inverter's threshold at once and rst_n gets a clean edge.
xmp_snap snap ramp_n vddl vddl sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch for xr_snap
xr_snap snap ramp vss rhigh w=0.5u l=60u b=49 ; 10 Mohm, about 0.08 uA
xmp_ramp ramp_n ramp vddl vddl sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, for a small crowbar on a slow input
xmn_ramp_n ramp_n ramp vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_ramp

* FAST-RAMP KILL
* After a fast ramp the diodes would decay from far above their slow-ramp level and hold the node for tens of
* microseconds. xr_fast turns a slope above some 20 mV/us into a gate voltage, and the kill devices keep
* both diodes empty through such a ramp, so that the 1 and 10 us ramps and the dips release on the RC delay.
xc_fast_l vddl fast cap_cmim w=45u l=45u ; 3 pF, 40 us with xc_fast_h and xr_fast
xc_fast_h vddh fast cap_cmim w=26u l=26u ; 1 pF, a third of xc_fast_l for VDDH's three times steeper ramps
xr_fast fast vss vss rhigh w=0.5u l=60u b=49 ; 10 Mohm, 70 mV on the 1 ms ramps, 0.7 V at the end of a 10 us ramp
xmn_clamp fast vss vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds fast above -0.5 V in a dip
xmn_kill_l slope_l fast vss vss sg13_hv_nmos w=20u l=0.6u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; sinks a 10 us ramp's 1 uA from 0.6 V up, hv for sub-nA at 125 C
xmn_kill_h slope_h fast vss vss sg13_hv_nmos w=10u l=0.6u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmn_kill_l for 4 pF

* SCHMITT TRIGGER
xmp_s1 upper node vddl vddl sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.5 slows the crowbar on a slow input
xmp_s2 trig node upper vddl sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_s1
xmp_sf vss trig upper vddl sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, lifts the falling threshold to half VDDL
xmn_s1 lower node vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_s1
xmn_s2 trig node lower vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp_s1
xmn_sf vddl trig lower vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the rising threshold
* The trigger output is pulled up with VDDL so that it wakes in reset. Without it, a node left between
* the two thresholds after a dip kept the old released state.
xc_wake vddl trig cap_cmim w=7u l=7u ; 74 fF, ten times the node's own load

* OUTPUT
* rst_n is the NOR of the trigger and the ramp-end detector, and armed, its inverse, enables the detector.
xmn_out rst_n trig vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two flip-flop inputs
xmn_out_ramp rst_n ramp_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmn_out
xmp_out rst_n trig stack vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, each twice the width for the rise
xmp_out_ramp stack ramp_n vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmp_out
xmn_arm armed rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one gate
xmp_arm armed rst_n vddl vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmn_arm

* WIRE LOADS
cw_node node vss 5f ; wire estimate
cw_hold hold vss 2f ; wire estimate
cw_tap tap vss 2f ; wire estimate
cw_trig trig vss 5f ; wire estimate: trig runs to four gates and past xc_wake; at 1 fF ngspice lost its step as the trigger flipped at ss_cold
cw_late late vss 2f ; wire estimate
cw_upper upper vss 2f ; wire estimate, with cw_lower and cw_snap at 2 fF so that ngspice keeps its step as the trigger and the detector flip
cw_lower lower vss 2f ; wire estimate
cw_slope_l slope_l vss 5f ; wire estimate
cw_slope_h slope_h vss 5f ; wire estimate
cw_pull pull vss 3f ; wire estimate
cw_ramp ramp vss 2f ; wire estimate
cw_ramp_n ramp_n vss 2f ; wire estimate
cw_fast fast vss 2f ; wire estimate
cw_snap snap vss 2f ; wire estimate
cw_rmid rmid vss 1f ; wire estimate
cw_stack stack vss 1f ; wire estimate
cw_armed armed vss 2f ; wire estimate
cw_track track vss 1f ; wire estimate

.ends por
