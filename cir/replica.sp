.subckt replica rep_tap ref_tap g_replica_off g_comp0 g_comp1 g_comp2 vddh vss

* POWER SWITCH
xm_power supply g_replica_off vddh vddh sg13_hv_pmos w=200u l=0.5u ng=20 as=38p ad=38p ps=27.6u pd=27.6u ; drop under 0.1 V at 3.3 mA, L 0.5 for full VDDH when off

* Both arms are 2.25 kohm from supply to vss and carry equal switches at equal DC levels, the first near half
* the supply and the second near the tap. A shift of either switch's on-resistance then moves both taps by
* the same share, so the ratio follows the pads alone. Every arm resistor is rppd of one length (19 um)
* with its value set by its width, so that the contact resistance, whose temperature coefficient differs
* from the body's, is the same share of every resistor. Each is split in two equal halves for a
* common-centroid layout.

* ATTENUATED 8 DB PATH
xr_rep_source_a supply rep_s vss rppd w=10.015u l=19u b=0 ; half of 1 kohm, 20 times the line impedance
xr_rep_source_b rep_s rep_in vss rppd w=10.015u l=19u b=0 ; second half
xm_rep_in rep_in g_on rep_a vss sg13_hv_nmos w=200u l=0.45u ng=20 as=38p ad=38p ps=27.6u pd=27.6u ; 19 ohm with its source near half the supply, 1% of the arm
xr_rep_series_in_a rep_a rep_ai vss rppd w=19.41u l=19u b=0 ; half of the 516 ohm series arm, 1.3 times the matched arm as in the line
xr_rep_series_in_b rep_ai rep_c vss rppd w=19.41u l=19u b=0 ; second half
xr_rep_shunt_a rep_c rep_cs vss rppd w=7.835u l=19u b=0 ; half of the 1278 ohm shunt arm
xr_rep_shunt_b rep_cs vss vss rppd w=7.835u l=19u b=0 ; second half
xr_rep_series_out_a rep_c rep_bo vss rppd w=20.175u l=19u b=0 ; half of the series arm, 516 ohm less the switch
xr_rep_series_out_b rep_bo rep_b vss rppd w=20.175u l=19u b=0 ; second half
xm_rep_out rep_b g_on rep_tap vss sg13_hv_nmos w=50u l=0.45u ng=5 as=9.5p ad=9.5p ps=21.9u pd=21.9u ; 34 ohm with its source at the tap
xr_rep_load_a rep_tap rep_l vss rppd w=10.015u l=19u b=0 ; half of 1 kohm, 20 times the line impedance
xr_rep_load_b rep_l vss vss rppd w=10.015u l=19u b=0 ; second half

* COMP COPY
* Each leg gives the tap the step that the matching core leg gives the line at 5.5 GHz (0.088, 0.203 and
* 0.422 dB), which is 12% under its DC step because the line's impedance at the comp node is below 50 ohm.
xr_leg0 rep_in leg0 vss rppd w=0.5u l=89.84u b=0 ; 0.088 dB leg, 49.1 kohm with its switch
xm_leg0 leg0 g0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.095p ad=0.095p ps=1.38u pd=1.38u ; 2.8 kohm, near the core leg's share of its leg
xr_g0 g_comp0 g0 vss rhigh w=0.5u l=24u b=0 ; same gate line as the core leg
xr_leg1 rep_in leg1 vss rppd w=0.5u l=38.17u b=0 ; 0.203 dB leg, 21.2 kohm with its switch
xm_leg1 leg1 g1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u ; 1.4 kohm, as xm_leg0
xr_g1 g_comp1 g1 vss rhigh w=0.5u l=24u b=0 ; same gate line as the core leg
xr_leg2 rep_in leg2 vss rppd w=0.5u l=17.93u b=0 ; 0.422 dB leg, 10.1 kohm with its switch
xm_leg2 leg2 g2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u ; 700 ohm, as xm_leg0
xr_g2 g_comp2 g2 vss rhigh w=0.5u l=24u b=0 ; same gate line as the core leg

* THROUGH PATH AND DIVIDER
xr_ref_source_a supply ref_s vss rppd w=10.015u l=19u b=0 ; half of 1 kohm, as the attenuated path
xr_ref_source_b ref_s ref_in vss rppd w=10.015u l=19u b=0 ; second half
* The comp legs load rep_in, so an always-on leg loads ref_in alike, as the legs do midway between codes 2
* and 3. Both first switches then sit at the same level at the deciding trials.
xr_ref_leg ref_in ref_leg vss rppd w=0.5u l=32.2u b=0 ; 17.4 kohm with its switch
xm_ref_leg ref_leg g_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u ; as xm_leg2
xm_ref_in ref_in g_on ref_a vss sg13_hv_nmos w=200u l=0.45u ng=20 as=38p ad=38p ps=27.6u pd=27.6u ; equal to xm_rep_in at the same source level
xr_upper_a ref_a ref_u vss rppd w=13.84u l=19u b=0 ; half of the 724 ohm upper arm, which brings the arm to the attenuated arm's 2.25 kohm
xr_upper_b ref_u ref_b vss rppd w=13.84u l=19u b=0 ; second half
xm_ref_mid ref_b g_on ref_tap vss sg13_hv_nmos w=50u l=0.45u ng=5 as=9.5p ad=9.5p ps=21.9u pd=21.9u ; equal to xm_rep_out at the same source level
* The lower arm sets ref_tap midway between rep_tap at codes 2 and 3 at tt, so that the search picks the
* code best at RF at tt. No ratio here can see the rppd sheet against the ports' 50 ohm. The line's pads
* are drawn off match so that the best code moves little with the sheet, and the pick sits in the middle
* of what is left.
xr_lower_a ref_tap ref_l vss rppd w=22.015u l=19u b=0 ; half of the 455 ohm lower arm
xr_lower_b ref_l vss vss rppd w=22.015u l=19u b=0 ; second half

* SWITCH GATES
* The replica switches are always on, and the power switch gates the current.
xr_g_on vddh g_on vss rhigh w=0.5u l=24u b=0 ; holds the gates at VDDH with no static load
.ends replica
