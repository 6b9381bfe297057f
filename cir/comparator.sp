.subckt comparator inp inn clk out vddl vddh vss

* CLOCK
xmn_ck clk_n clk vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.6 for 3.6 V across d-s
xmp_ck clk_n clk vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns the tail on within 0.3 ns

* SAMPLING DELAY
* The tail turns on while the inputs are still sampled, and the switches open only once the kick of
* the pair's gate charge has died away through the taps. The delay is an rhigh and MIM time constant
* (19 to 39 ns over the corners), since a starved inverter stretched to 62 ns at ss 125 C.
xmn_dl delay clk_n vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; empties the delay capacitor within 3 ns of the strobe falling
xmp_dl delay_r clk_n vddh vddh sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a switch, the resistor sets the current
xr_dl delay_r delay vss rhigh w=0.5u l=32u b=0 ; about 95 kohm, with xc_dl 26 ns at tt
xc_dl delay vss cap_cmim w=15u l=15u ; about 0.34 pF
xmn_d1 delay_a delay vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sharpens the slow ramp
xmp_d1 delay_a delay vddh vddh sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sharpens the slow ramp
xmn_d2 delay_b delay_a vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the switch driver
xmp_d2 delay_b delay_a vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the switch driver

* SAMPLING SWITCHES
* The switches open on a sub-nanosecond edge into the input capacitors, so that their channel
* charge splits the same way behind 400 and 300 ohm. A slow edge left up to 0.3 mV of held offset,
* which changed sign with the source resistances.
xmn_sd sample delay_b vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opens both switches in about 0.3 ns
xmp_sd sample delay_b vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; closes them within 3 ns of the strobe falling
xmn_sp inp sample gp vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u ; 0.6 V across it at most, about 210 ohm into the hold capacitor
xmn_sn inn sample gn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u ; matched to xmn_sp
xc_ip inp vss cap_cmim w=35u l=35u ; about 1.8 pF, takes the switch charge ahead of the tap resistance
xc_in inn vss cap_cmim w=35u l=35u ; matched to xc_ip
xc_sp gp vss cap_cmim w=50u l=50u ; about 3.8 pF, ten times the gate capacitance of one side of the pair as sampled
xc_sn gn vss cap_cmim w=50u l=50u ; matched to xc_sp

* RELEASE DELAY
xmn_rl release sample vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follows the switches closing at once
xmp_rl release sample vddh vddh sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, releases the latch 2 to 5 ns after the switches open
xc_rl release vss cap_cmim w=6u l=6u ; about 55 fF
xmn_rd clear release vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the four clamps
xmp_rd clear release vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the four clamps

* BOOST DELAY
xmn_bd late clear vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns the boost off as the clamps close
xmp_bd late clear vddh vddh sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, turns the boost on 3 to 8 ns after the release
xc_bd late vss cap_cmim w=8u l=8u ; about 0.1 pF
xmn_bi boost_n late vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the boost gate
xmp_bi boost_n late vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the boost gate

* TAIL AND INPUT PAIR
* A weak tail lets the pair integrate for several nanoseconds, which divides the latch's own
* mismatch, and the boost then speeds the regeneration. Each side of the pair is two units, drawn
* common-centroid, so that the kit's 3 nm length mismatch, which does not shrink with area,
* averages over two draws. W/L 64 a side keeps the pair near weak inversion, where that length
* mismatch matters least and the integration gain is highest.
xmp_tail tail clk_n vddh vddh sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak, L 4 for full VDDH
xmp_boost tail boost_n vddh vddh sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; W/L 8 against the tail's 0.5, L 1 for full VDDH
xmp_inp1 p gp tail vddh sg13_hv_pmos w=48u l=1.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; 144 um2 a side for 0.37 mV of threshold sigma
xmp_inp2 p gp tail vddh sg13_hv_pmos w=48u l=1.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; second unit of xmp_inp1
xmp_inn1 q gn tail vddh sg13_hv_pmos w=48u l=1.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; matched to xmp_inp1
xmp_inn2 q gn tail vddh sg13_hv_pmos w=48u l=1.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; second unit of xmp_inn1

* LATCH
xmp_lp outa outb p vddh sg13_hv_pmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 24 um2, its threshold mismatch reaches the input divided by about six
xmp_lq outb outa q vddh sg13_hv_pmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matched to xmp_lp
xmn_la outa outb vss vss sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 24 um2, its threshold mismatch reaches the input divided by about eight
xmn_lb outb outa vss vss sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matched to xmn_la

* CLAMPS
* The drains and outputs are held at vss until the switches have opened, so the pair carries the
* tail current in saturation while it is sampled, in the state in which it starts to integrate. Its
* channel has formed before the release, so it no longer pulls p and q below vss and turns their
* clamps back on, as it did when the tail opened at the release.
xmn_ra outa clear vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.6 for full VDDH
xmn_rb outb clear vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xmn_ra
xmn_rp p clear vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the tail current at under 20 mV, L 0.6 for full VDDH
xmn_rq q clear vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xmn_rp

* RETURN TO VDDL
* Both latch outputs rise together to about 1 V before they split, which switches the first inverter
* on each side while the latch decides. With two stages, the load on out coupled back through their
* Miller capacitance and moved the offset by 0.4 mV for 15 fF, so each output drives four matched
* stages.
xmn_sa na outa vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 um2, its threshold mismatch kicks the latch
xmp_sa na outa vddl vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um2, wide for its 1.08 V gate drive
xmn_sb nb outb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmn_sa
xmp_sb nb outb vddl vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmp_sa
xmn_ta ta na vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the first stage
xmp_ta ta na vddl vddl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for its 1.08 V gate drive
xmn_tb tb nb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmn_ta
xmp_tb tb nb vddl vddl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xmp_ta
xmn_ua ua ta vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the second stage
xmp_ua ua ta vddl vddl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for its 1.08 V gate drive
xmn_ub ub tb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmn_ua
xmp_ub ub tb vddl vddl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xmp_ua
xmn_out out ub vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one standard-cell input and 15 fF of wire
xmp_out out ub vddl vddl sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide for its 1.08 V gate drive
xmn_dum dummy ua vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load match for ub
xmp_dum dummy ua vddl vddl sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; load match for ub

* WIRE LOADS
cw_gp gp vss 3f ; wire estimate
cw_gn gn vss 3f ; wire estimate
cw_tail tail vss 3f ; wire estimate
cw_p p vss 3f ; wire estimate
cw_q q vss 3f ; wire estimate
cw_outa outa vss 3f ; wire estimate
cw_outb outb vss 3f ; wire estimate
cw_clk_n clk_n vss 5f ; wire estimate, tail and delay
cw_sample sample vss 5f ; wire estimate, both switches
cw_clear clear vss 5f ; wire estimate, four clamps
cw_boost boost_n vss 3f ; wire estimate

.ends comparator
