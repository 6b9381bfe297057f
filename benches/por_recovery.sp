* Power-on reset bench, slow recovery: a VDDL dip to 0.6 V that comes back at a 1 ms ramp's rate.
* DIP
* Both supplies up, the word clocked in at 30 us, then VDDL drops to 0.6 V for 5 us and comes back at a 1 ms
* ramp's rate, so that reset must hold until VDDL is up again and not only while it is low.
vl_dip_0p6v_slow vl_dip_0p6v_slow 0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.1u 0.6 45.1u 0.6 {45.1u + (vdd - 0.6) * 1m / vdd} {vdd})
vh_dip_0p6v_slow vh_dip_0p6v_slow 0 pwl(0 0 1u 0 2u {vddh})
vc_dip_0p6v_slow vc_dip_0p6v_slow 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
xdip_0p6v_slow vl_dip_0p6v_slow vh_dip_0p6v_slow thru_in_dip_0p6v_slow pad_in_dip_0p6v_slow vddl_dip_0p6v_slow vddh_dip_0p6v_slow rst_dip_0p6v_slow det_dip_0p6v_slow thru_dip_0p6v_slow pad_dip_0p6v_slow reset_bit
xword_dip_0p6v_slow vc_dip_0p6v_slow vddl_dip_0p6v_slow rst_dip_0p6v_slow thru_in_dip_0p6v_slow pad_in_dip_0p6v_slow word

.save v(vddl_dip_0p6v_slow) v(vddh_dip_0p6v_slow) v(rst_dip_0p6v_slow) v(det_dip_0p6v_slow) v(thru_dip_0p6v_slow) v(pad_dip_0p6v_slow)
.control
set wr_singlescale
tran 1u 0.8m 0 0.2u
wrdata por_recovery.txt v(vddl_dip_0p6v_slow) v(vddh_dip_0p6v_slow) v(rst_dip_0p6v_slow) v(det_dip_0p6v_slow) v(thru_dip_0p6v_slow) v(pad_dip_0p6v_slow)
.endc
.end
