level shifters into their switch gates
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cir/rf_line.sp
.options method=gear klu

* SUPPLIES
vh vddh_src 0 {vddh}
rh vddh_src vddh 0.5
vl vddl_src 0 {vdd}
rl vddl_src vddl 0.5

* STIMULUS
* One edge each way, with 90 ns for every gate to settle after each. Through paths and the replica
* switch take the inverse, as the decoder gives them.
vstim stim_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 90n 400n)
rstim stim_src stim 50

* SAFE-STATE DETECTOR
xdetect det vddl vddh 0 vddl_detect
cw_detect det 0 30f

* LOGIC CELLS
xinv_thru16 thru16 stim vddl 0 sg13g2_inv_1
xbuf_pad16 pad16 stim vddl 0 sg13g2_buf_1
xinv_thru8 thru8 stim vddl 0 sg13g2_inv_1
xbuf_pad8 pad8 stim vddl 0 sg13g2_buf_1
xinv_thru4 thru4 stim vddl 0 sg13g2_inv_1
xbuf_pad4 pad4 stim vddl 0 sg13g2_buf_1
xinv_thru2 thru2 stim vddl 0 sg13g2_inv_1
xbuf_pad2 pad2 stim vddl 0 sg13g2_buf_1
xbuf_shunt1 shunt1 stim vddl 0 sg13g2_buf_1
xbuf_shunt05 shunt05 stim vddl 0 sg13g2_buf_1
xbuf_comp0 comp0 stim vddl 0 sg13g2_buf_1
xbuf_comp1 comp1 stim vddl 0 sg13g2_buf_1
xbuf_comp2 comp2 stim vddl 0 sg13g2_buf_1
xbuf_comp3 comp3 stim vddl 0 sg13g2_buf_1
xinv_replica_off replica_off stim vddl 0 sg13g2_inv_1
xbuf_strobe strobe stim vddl 0 sg13g2_buf_1

* SHIFTERS AND DRIVERS
xls_thru16 thru16 g_thru16 0 det vddl vddh 0 level_shifter
xls_pad16 pad16 g_pad16 det 0 vddl vddh 0 level_shifter
xls_thru8 thru8 g_thru8 0 det vddl vddh 0 level_shifter
xls_pad8 pad8 g_pad8 det 0 vddl vddh 0 level_shifter
xls_thru4 thru4 g_thru4 0 det vddl vddh 0 level_shifter
xls_pad4 pad4 g_pad4 det 0 vddl vddh 0 level_shifter
xls_thru2 thru2 g_thru2 0 det vddl vddh 0 level_shifter
xls_pad2 pad2 g_pad2 det 0 vddl vddh 0 level_shifter
xls_shunt1 shunt1 g_shunt1 det 0 vddl vddh 0 level_shifter
xls_shunt05 shunt05 g_shunt05 det 0 vddl vddh 0 level_shifter
xls_comp0 comp0 g_comp0 det 0 vddl vddh 0 level_shifter
xls_comp1 comp1 g_comp1 det 0 vddl vddh 0 level_shifter
xls_comp2 comp2 g_comp2 det 0 vddl vddh 0 level_shifter
xls_comp3 comp3 g_comp3 det 0 vddl vddh 0 level_shifter
xls_replica_off replica_off g_replica_off 0 det vddl vddh 0 level_shifter
xls_strobe strobe g_strobe det 0 vddl vddh 0 level_shifter

* GATE LINES
* 400 um from the driver row to the core, as in the top level
cw_thru16 g_thru16 0 40f
cw_pad16 g_pad16 0 40f
cw_thru8 g_thru8 0 40f
cw_pad8 g_pad8 0 40f
cw_thru4 g_thru4 0 40f
cw_pad4 g_pad4 0 40f
cw_thru2 g_thru2 0 40f
cw_pad2 g_pad2 0 40f
cw_shunt1 g_shunt1 0 40f
cw_shunt05 g_shunt05 0 40f
cw_comp0 g_comp0 0 40f
cw_comp1 g_comp1 0 40f
cw_comp2 g_comp2 0 40f
cw_comp3 g_comp3 0 40f
cw_replica_off g_replica_off 0 40f
cw_strobe g_strobe 0 40f

* LOADS
xline rf1 rf2 g_thru16 g_pad16 g_thru8 g_pad8 g_thru4 g_pad4 g_thru2 g_pad2 g_shunt1 g_shunt05
+ g_comp0 g_comp1 g_comp2 g_comp3 g_replica_off rep_tap ref_tap vddh 0 rf_line
rport1 rf1 0 50
rport2 rf2 0 50
xcmp rep_tap ref_tap g_strobe cmp vddl vddh 0 comparator
xbuf_cmp cmp_buffered cmp vddl 0 sg13g2_buf_1

.save v(vddl) v(vddh) v(thru16) v(xline.xcore.x16_gt_in) v(xline.xcore.x16_gt_out) v(thru8) v(xline.xcore.x8_gt_in) v(xline.xcore.x8_gt_out) v(thru4) v(xline.xcore.x4_gt_in) v(xline.xcore.x4_gt_out) v(thru2) v(xline.xcore.x2_gt_in) v(xline.xcore.x2_gt_out) v(pad16) v(xline.xcore.x16_gp_sh) v(xline.xcore.x16_gp_in) v(xline.xcore.x16_gp_out) v(pad8) v(xline.xcore.x8_gp_sh) v(xline.xcore.x8_gp_in) v(xline.xcore.x8_gp_out) v(pad4) v(xline.xcore.x4_gp_sh) v(xline.xcore.x4_gp_in) v(xline.xcore.x4_gp_out) v(pad2) v(xline.xcore.x2_gp_sh) v(xline.xcore.x2_gp_in) v(xline.xcore.x2_gp_out) v(shunt1) v(xline.xcore.x1_g_int) v(shunt05) v(xline.xcore.x05_g_int) v(comp0) v(xline.xcore.xcomp_g0) v(xline.xcore.xreplica_g0) v(comp1) v(xline.xcore.xcomp_g1) v(xline.xcore.xreplica_g1) v(comp2) v(xline.xcore.xcomp_g2) v(xline.xcore.xreplica_g2) v(comp3) v(xline.xcore.xcomp_g3) v(replica_off) v(g_replica_off) v(strobe) v(g_strobe)
.tran 0.5n 200n
.control
run
set wr_singlescale
set wr_vecnames
wrdata levelshift.txt v(vddl) v(vddh) v(thru16) v(xline.xcore.x16_gt_in) v(xline.xcore.x16_gt_out) v(thru8) v(xline.xcore.x8_gt_in) v(xline.xcore.x8_gt_out) v(thru4) v(xline.xcore.x4_gt_in) v(xline.xcore.x4_gt_out) v(thru2) v(xline.xcore.x2_gt_in) v(xline.xcore.x2_gt_out) v(pad16) v(xline.xcore.x16_gp_sh) v(xline.xcore.x16_gp_in) v(xline.xcore.x16_gp_out) v(pad8) v(xline.xcore.x8_gp_sh) v(xline.xcore.x8_gp_in) v(xline.xcore.x8_gp_out) v(pad4) v(xline.xcore.x4_gp_sh) v(xline.xcore.x4_gp_in) v(xline.xcore.x4_gp_out) v(pad2) v(xline.xcore.x2_gp_sh) v(xline.xcore.x2_gp_in) v(xline.xcore.x2_gp_out) v(shunt1) v(xline.xcore.x1_g_int) v(shunt05) v(xline.xcore.x05_g_int) v(comp0) v(xline.xcore.xcomp_g0) v(xline.xcore.xreplica_g0) v(comp1) v(xline.xcore.xcomp_g1) v(xline.xcore.xreplica_g1) v(comp2) v(xline.xcore.xcomp_g2) v(xline.xcore.xreplica_g2) v(comp3) v(xline.xcore.xcomp_g3) v(replica_off) v(g_replica_off) v(strobe) v(g_strobe)
.endc
.end
