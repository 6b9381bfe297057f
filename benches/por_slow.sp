* Power-on reset bench, slow cases: both supplies over 1 ms in both orders.
* SLOW RAMPS
* Both supplies ramp over 1 ms, 200 us apart, in each order. The run goes on 190 us after the later ramp,
* since the ramp-end detector holds reset for up to about 80 us past it.
vl_vddl_first_1ms vl_vddl_first_1ms 0 pwl(0 0 10u 0 1010u {vdd})
vh_vddl_first_1ms vh_vddl_first_1ms 0 pwl(0 0 210u 0 1210u {vddh})
xvddl_first_1ms vl_vddl_first_1ms vh_vddl_first_1ms vddl_vddl_first_1ms 0 vddl_vddl_first_1ms vddh_vddl_first_1ms rst_vddl_first_1ms det_vddl_first_1ms thru_vddl_first_1ms pad_vddl_first_1ms reset_bit

vl_vddh_first_1ms vl_vddh_first_1ms 0 pwl(0 0 210u 0 1210u {vdd})
vh_vddh_first_1ms vh_vddh_first_1ms 0 pwl(0 0 10u 0 1010u {vddh})
xvddh_first_1ms vl_vddh_first_1ms vh_vddh_first_1ms vddl_vddh_first_1ms 0 vddl_vddh_first_1ms vddh_vddh_first_1ms rst_vddh_first_1ms det_vddh_first_1ms thru_vddh_first_1ms pad_vddh_first_1ms reset_bit

.save v(vddl_vddl_first_1ms) v(vddh_vddl_first_1ms) v(rst_vddl_first_1ms) v(det_vddl_first_1ms) v(thru_vddl_first_1ms) v(pad_vddl_first_1ms) v(vddl_vddh_first_1ms) v(vddh_vddh_first_1ms) v(rst_vddh_first_1ms) v(det_vddh_first_1ms) v(thru_vddh_first_1ms) v(pad_vddh_first_1ms)
.control
set wr_singlescale
* Steps of up to 0.2 us: with the 1 us print step as its largest step, the planted reset fault's run at
* ff_cold stopped on timestep 472 us into its VDDL-first ramp.
tran 1u 1.4m 0 0.2u
wrdata por_slow.txt v(vddl_vddl_first_1ms) v(vddh_vddl_first_1ms) v(rst_vddl_first_1ms) v(det_vddl_first_1ms) v(thru_vddl_first_1ms) v(pad_vddl_first_1ms) v(vddl_vddh_first_1ms) v(vddh_vddh_first_1ms) v(rst_vddh_first_1ms) v(det_vddh_first_1ms) v(thru_vddh_first_1ms) v(pad_vddh_first_1ms)
.endc
.end
