* Power-on reset bench, fast cases: the 1 and 10 us ramps in both orders and the VDDL dips.
* RAMPS
* Ramps of 1 and 10 us in each order.
vl_vddl_first_1us vl_vddl_first_1us 0 pwl(0 0 1u 0 2u {vdd})
vh_vddl_first_1us vh_vddl_first_1us 0 pwl(0 0 7u 0 8u {vddh})
xvddl_first_1us vl_vddl_first_1us vh_vddl_first_1us vddl_vddl_first_1us 0 vddl_vddl_first_1us vddh_vddl_first_1us rst_vddl_first_1us det_vddl_first_1us thru_vddl_first_1us pad_vddl_first_1us reset_bit

vl_vddl_first_10us vl_vddl_first_10us 0 pwl(0 0 1u 0 11u {vdd})
vh_vddl_first_10us vh_vddl_first_10us 0 pwl(0 0 16u 0 26u {vddh})
xvddl_first_10us vl_vddl_first_10us vh_vddl_first_10us vddl_vddl_first_10us 0 vddl_vddl_first_10us vddh_vddl_first_10us rst_vddl_first_10us det_vddl_first_10us thru_vddl_first_10us pad_vddl_first_10us reset_bit

vl_vddh_first_1us vl_vddh_first_1us 0 pwl(0 0 7u 0 8u {vdd})
vh_vddh_first_1us vh_vddh_first_1us 0 pwl(0 0 1u 0 2u {vddh})
xvddh_first_1us vl_vddh_first_1us vh_vddh_first_1us vddl_vddh_first_1us 0 vddl_vddh_first_1us vddh_vddh_first_1us rst_vddh_first_1us det_vddh_first_1us thru_vddh_first_1us pad_vddh_first_1us reset_bit

vl_vddh_first_10us vl_vddh_first_10us 0 pwl(0 0 16u 0 26u {vdd})
vh_vddh_first_10us vh_vddh_first_10us 0 pwl(0 0 1u 0 11u {vddh})
xvddh_first_10us vl_vddh_first_10us vh_vddh_first_10us vddl_vddh_first_10us 0 vddl_vddh_first_10us vddh_vddh_first_10us rst_vddh_first_10us det_vddh_first_10us thru_vddh_first_10us pad_vddh_first_10us reset_bit

* DIPS
* Both supplies up, the word clocked in at 30 us, then VDDL dips to 0 V for 0.2, 1 and 5 us, and to 0.7
* and 0.6 V for 5 us. The deck runs to 160 us: at ff, 125 C with bcs resistors the ramp-end detector reads
* the return of the 0.2 us dip as a slow ramp and holds reset for some 70 us after it, which a deck of 72 us
* cut off.
vl_dip_0v_0p2us vl_dip_0v_0p2us 0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.1u 0 40.3u 0 41.3u {vdd})
vh_dip_0v_0p2us vh_dip_0v_0p2us 0 pwl(0 0 1u 0 2u {vddh})
vc_dip_0v_0p2us vc_dip_0v_0p2us 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
xdip_0v_0p2us vl_dip_0v_0p2us vh_dip_0v_0p2us thru_in_dip_0v_0p2us pad_in_dip_0v_0p2us vddl_dip_0v_0p2us vddh_dip_0v_0p2us rst_dip_0v_0p2us det_dip_0v_0p2us thru_dip_0v_0p2us pad_dip_0v_0p2us reset_bit
xword_dip_0v_0p2us vc_dip_0v_0p2us vddl_dip_0v_0p2us rst_dip_0v_0p2us thru_in_dip_0v_0p2us pad_in_dip_0v_0p2us word

vl_dip_0v_1us vl_dip_0v_1us 0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.1u 0 41.1u 0 42.1u {vdd})
vh_dip_0v_1us vh_dip_0v_1us 0 pwl(0 0 1u 0 2u {vddh})
vc_dip_0v_1us vc_dip_0v_1us 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
xdip_0v_1us vl_dip_0v_1us vh_dip_0v_1us thru_in_dip_0v_1us pad_in_dip_0v_1us vddl_dip_0v_1us vddh_dip_0v_1us rst_dip_0v_1us det_dip_0v_1us thru_dip_0v_1us pad_dip_0v_1us reset_bit
xword_dip_0v_1us vc_dip_0v_1us vddl_dip_0v_1us rst_dip_0v_1us thru_in_dip_0v_1us pad_in_dip_0v_1us word

vl_dip_0v_5us vl_dip_0v_5us 0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.1u 0 45.1u 0 46.1u {vdd})
vh_dip_0v_5us vh_dip_0v_5us 0 pwl(0 0 1u 0 2u {vddh})
vc_dip_0v_5us vc_dip_0v_5us 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
xdip_0v_5us vl_dip_0v_5us vh_dip_0v_5us thru_in_dip_0v_5us pad_in_dip_0v_5us vddl_dip_0v_5us vddh_dip_0v_5us rst_dip_0v_5us det_dip_0v_5us thru_dip_0v_5us pad_dip_0v_5us reset_bit
xword_dip_0v_5us vc_dip_0v_5us vddl_dip_0v_5us rst_dip_0v_5us thru_in_dip_0v_5us pad_in_dip_0v_5us word

vl_dip_0p7v vl_dip_0p7v 0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.1u 0.7 45.1u 0.7 45.2u {vdd})
vh_dip_0p7v vh_dip_0p7v 0 pwl(0 0 1u 0 2u {vddh})
vc_dip_0p7v vc_dip_0p7v 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
xdip_0p7v vl_dip_0p7v vh_dip_0p7v thru_in_dip_0p7v pad_in_dip_0p7v vddl_dip_0p7v vddh_dip_0p7v rst_dip_0p7v det_dip_0p7v thru_dip_0p7v pad_dip_0p7v reset_bit
xword_dip_0p7v vc_dip_0p7v vddl_dip_0p7v rst_dip_0p7v thru_in_dip_0p7v pad_in_dip_0p7v word

vl_dip_0p6v vl_dip_0p6v 0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.1u 0.6 45.1u 0.6 45.2u {vdd})
vh_dip_0p6v vh_dip_0p6v 0 pwl(0 0 1u 0 2u {vddh})
vc_dip_0p6v vc_dip_0p6v 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
xdip_0p6v vl_dip_0p6v vh_dip_0p6v thru_in_dip_0p6v pad_in_dip_0p6v vddl_dip_0p6v vddh_dip_0p6v rst_dip_0p6v det_dip_0p6v thru_dip_0p6v pad_dip_0p6v reset_bit
xword_dip_0p6v vc_dip_0p6v vddl_dip_0p6v rst_dip_0p6v thru_in_dip_0p6v pad_in_dip_0p6v word

.save v(vddl_vddl_first_1us) v(vddh_vddl_first_1us) v(rst_vddl_first_1us) v(det_vddl_first_1us) v(thru_vddl_first_1us) v(pad_vddl_first_1us) v(vddl_vddl_first_10us) v(vddh_vddl_first_10us) v(rst_vddl_first_10us) v(det_vddl_first_10us) v(thru_vddl_first_10us) v(pad_vddl_first_10us) v(vddl_vddh_first_1us) v(vddh_vddh_first_1us) v(rst_vddh_first_1us) v(det_vddh_first_1us) v(thru_vddh_first_1us) v(pad_vddh_first_1us) v(vddl_vddh_first_10us) v(vddh_vddh_first_10us) v(rst_vddh_first_10us) v(det_vddh_first_10us) v(thru_vddh_first_10us) v(pad_vddh_first_10us) v(vddl_dip_0v_0p2us) v(vddh_dip_0v_0p2us) v(rst_dip_0v_0p2us) v(det_dip_0v_0p2us) v(thru_dip_0v_0p2us) v(pad_dip_0v_0p2us) v(vddl_dip_0v_1us) v(vddh_dip_0v_1us) v(rst_dip_0v_1us) v(det_dip_0v_1us) v(thru_dip_0v_1us) v(pad_dip_0v_1us) v(vddl_dip_0v_5us) v(vddh_dip_0v_5us) v(rst_dip_0v_5us) v(det_dip_0v_5us) v(thru_dip_0v_5us) v(pad_dip_0v_5us) v(vddl_dip_0p7v) v(vddh_dip_0p7v) v(rst_dip_0p7v) v(det_dip_0p7v) v(thru_dip_0p7v) v(pad_dip_0p7v) v(vddl_dip_0p6v) v(vddh_dip_0p6v) v(rst_dip_0p6v) v(det_dip_0p6v) v(thru_dip_0p6v) v(pad_dip_0p6v)
.control
set wr_singlescale
tran 20n 160u
wrdata por.txt v(vddl_vddl_first_1us) v(vddh_vddl_first_1us) v(rst_vddl_first_1us) v(det_vddl_first_1us) v(thru_vddl_first_1us) v(pad_vddl_first_1us) v(vddl_vddl_first_10us) v(vddh_vddl_first_10us) v(rst_vddl_first_10us) v(det_vddl_first_10us) v(thru_vddl_first_10us) v(pad_vddl_first_10us) v(vddl_vddh_first_1us) v(vddh_vddh_first_1us) v(rst_vddh_first_1us) v(det_vddh_first_1us) v(thru_vddh_first_1us) v(pad_vddh_first_1us) v(vddl_vddh_first_10us) v(vddh_vddh_first_10us) v(rst_vddh_first_10us) v(det_vddh_first_10us) v(thru_vddh_first_10us) v(pad_vddh_first_10us) v(vddl_dip_0v_0p2us) v(vddh_dip_0v_0p2us) v(rst_dip_0v_0p2us) v(det_dip_0v_0p2us) v(thru_dip_0v_0p2us) v(pad_dip_0v_0p2us) v(vddl_dip_0v_1us) v(vddh_dip_0v_1us) v(rst_dip_0v_1us) v(det_dip_0v_1us) v(thru_dip_0v_1us) v(pad_dip_0v_1us) v(vddl_dip_0v_5us) v(vddh_dip_0v_5us) v(rst_dip_0v_5us) v(det_dip_0v_5us) v(thru_dip_0v_5us) v(pad_dip_0v_5us) v(vddl_dip_0p7v) v(vddh_dip_0p7v) v(rst_dip_0p7v) v(det_dip_0p7v) v(thru_dip_0p7v) v(pad_dip_0p7v) v(vddl_dip_0p6v) v(vddh_dip_0p6v) v(rst_dip_0p6v) v(det_dip_0p6v) v(thru_dip_0p6v) v(pad_dip_0p6v)
.endc
.end
