* Power-on reset bench, part shared by its three decks: options and the two circuits that the cases repeat.
* shimstep.por puts the corner's header and the project's cells before it and one of por_fast.sp, por_slow.sp
* and por_probe.sp after it.
* No KLU: with it the planted reset fault's run at ss_cold stopped on timestep as VDDL returned from its
* 5 us dip, and without it the same run goes to its end. The decks at ss and -40 C stopped on timestep as the
* trigger or the ramp-end detector flipped, where nodes of a few fF hold less charge than ngspice's default
* charge tolerance of 1e-14 C and so could not limit the step. With chgtol=1e-17, trtol=1 and vntol=1e-7 the
* counted runs went to their end (Design failures, "Steps lost as the reset's trigger flipped").
.options method=gear reltol=1e-4 vntol=1e-7 chgtol=1e-17 trtol=1

* RESET AND ONE T BIT
* A reset and a detector with their own supplies, as at the top level, and the two shifters of one
* T bit into the gates of the 16 dB bit. The through line is forced high and the pad line low.
.subckt reset_bit vddl_src vddh_src thru_in pad_in vddl vddh rst_n det thru pad
rl vddl_src vddl 1
rh vddh_src vddh 1
* The rails carry the wiring and wells of the other blocks, estimated at 10 pF each. Without them the 1 ohm
* sources left the rails stiff enough to stop ngspice on timestep at some releases.
cl vddl 0 10p
ch vddh 0 10p
xpor rst_n det vddl vddh 0 por
xdetect det vddl vddh 0 vddl_detect
xload load rst_n vddl 0 sg13g2_buf_1
cw_reset rst_n 0 10f
cw_detect det 0 30f
* The chip's det also drives the force inputs of 14 more shifters and their wire.
cw_force det 0 42f

xbuf_thru thru_line thru_in vddl 0 sg13g2_buf_2
xbuf_pad pad_line pad_in vddl 0 sg13g2_buf_2
cw_thru_line thru_line 0 5f
cw_pad_line pad_line 0 5f
xls_thru thru_line g_thru 0 det vddl vddh 0 level_shifter
xls_pad pad_line g_pad det 0 vddl vddh 0 level_shifter
cw_g_thru g_thru 0 40f
cw_g_pad g_pad 0 40f

* GATES OF THE 16 DB BIT
xr_thru_in g_thru thru 0 rhigh w=0.5u l=4.762u b=0
xm_thru_in 0 thru 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u
xr_thru_out g_thru gate_thru_out 0 rhigh w=0.5u l=4.762u b=0
xm_thru_out 0 gate_thru_out 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u
xr_pad_in g_pad pad 0 rhigh w=0.5u l=4.762u b=0
xm_pad_in 0 pad 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u
xr_pad_out g_pad gate_pad_out 0 rhigh w=0.5u l=4.762u b=0
xm_pad_out 0 gate_pad_out 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u
xr_pad_shunt g_pad gate_pad_shunt 0 rhigh w=0.5u l=9.524u b=0
xm_pad_shunt 0 gate_pad_shunt 0 0 sg13_hv_nmos w=150u l=0.45u ng=15 as=28.5p ad=28.5p ps=25.7u pd=25.7u
.ends reset_bit

* WORD REGISTER
* A kit flip-flop cleared by rst_n, as the controller's state register is. Once clocked it selects the pad.
.subckt word clock_src vddl rst_n thru_in pad_in
rclock clock_src clock_in 50
xbuf_clock clock clock_in vddl 0 sg13g2_buf_1
xflop pad_in thru_in clock vddl rst_n vddl 0 sg13g2_dfrbp_1
.ends word
