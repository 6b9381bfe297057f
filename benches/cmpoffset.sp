comparator offset and held difference from a slow differential staircase
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4
.param common=0.6 span=9.6m step=0.2m periods={span/step+1}

* SUPPLIES
vh vddh_src 0 {vddh}
rh vddh_src vddh 0.5
vl vddl_src 0 {vdd}
rl vddl_src vddl 0.5

* STROBE THROUGH ITS SHIFTER
* As the controller gives it: low for one 100 ns clock while the inputs are sampled, high for the next
* while the comparator decides. The controller reads cmp at the clock edge that drops the strobe.
vstrobe strobe_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
rstrobe strobe_src strobe_q 50
xbuf_strobe strobe strobe_q vddl 0 sg13g2_buf_2
cw_strobe_l strobe 0 5f
xdetect det vddl vddh 0 vddl_detect
cw_detect det 0 30f
xls_strobe strobe g_strobe det 0 vddl vddh 0 level_shifter
cw_strobe g_strobe 0 40f

* INPUT STAIRCASE
* A ramp less a sawtooth of one step a period holds the difference through each sampling and
* evaluation, and steps it by 0.2 mV halfway into each sampling phase, from -span/2 at the first
* evaluation to +span/2 at the last. The source resistances are those of the replica taps, rep_tap on
* inp and ref_tap on inn.
vinp_ramp inp_ramp 0 pwl(0 {common-span/4} 50n {common-span/4} {50n+periods*200n} {common-span/4+periods*step/2})
vinp_saw inp_src inp_ramp pulse(0 {-step/2} 50n 198n 2n 0 200n)
vinn_ramp inn_ramp 0 pwl(0 {common+span/4} 50n {common+span/4} {50n+periods*200n} {common+span/4-periods*step/2})
vinn_saw inn_src inn_ramp pulse(0 {step/2} 50n 198n 2n 0 200n)
rinp inp_src inp 400
rinn inn_src inn 300
cw_inp inp 0 15f
cw_inn inn 0 15f

* COMPARATOR AND ITS LOAD
xcmp inp inn g_strobe cmp vddl vddh 0 comparator
cw_cmp cmp 0 15f
xbuf_cmp cmp_buffered cmp vddl 0 sg13g2_buf_1

.save v(strobe) v(g_strobe) v(inp) v(inn) v(xcmp.gp) v(xcmp.gn) v(xcmp.outa) v(xcmp.outb) v(cmp) v(vddl) v(vddh)
* Steps are held to 2 ns, where the default would hold them to the 0.5 ns print step: at tt the offset is the
* same to 0.1 uV and the held difference moves 2 uV, in 70% of the time.
.tran 0.5n 9.81u 0 2n
.control
run
set wr_singlescale
wrdata cmpoffset.txt v(strobe) v(g_strobe) v(inp) v(inn) v(xcmp.gp) v(xcmp.gn) v(xcmp.outa) v(xcmp.outb) v(cmp) v(vddl) v(vddh)
.endc
.end
