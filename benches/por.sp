power-on reset over supply ramps in both orders, VDDL dips, and the safe state
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 klu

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
* and 0.6 V for 5 us.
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

* SLOW RAMPS
* Both supplies ramp over 1 ms, 200 us apart, in each order.
vl_vddl_first_1ms vl_vddl_first_1ms 0 pwl(0 0 10u 0 1010u {vdd})
vh_vddl_first_1ms vh_vddl_first_1ms 0 pwl(0 0 210u 0 1210u {vddh})
xvddl_first_1ms vl_vddl_first_1ms vh_vddl_first_1ms vddl_vddl_first_1ms 0 vddl_vddl_first_1ms vddh_vddl_first_1ms rst_vddl_first_1ms det_vddl_first_1ms thru_vddl_first_1ms pad_vddl_first_1ms reset_bit

vl_vddh_first_1ms vl_vddh_first_1ms 0 pwl(0 0 210u 0 1210u {vdd})
vh_vddh_first_1ms vh_vddh_first_1ms 0 pwl(0 0 10u 0 1010u {vddh})
xvddh_first_1ms vl_vddh_first_1ms vh_vddh_first_1ms vddl_vddh_first_1ms 0 vddl_vddh_first_1ms vddh_vddh_first_1ms rst_vddh_first_1ms det_vddh_first_1ms thru_vddh_first_1ms pad_vddh_first_1ms reset_bit

* PROBE
* A shifter that is never forced, into a switch gate, toggled by the bench with VDDL held at one level.
* Its supply stays at 0 V until the control section bisects the level from which it switches.
vprobe_vddl probe_vddl_src 0 dc 0
vprobe_vddh probe_vddh_src 0 dc {vddh}
vprobe_top probe_top 0 dc {vdd}
vprobe probe_src 0 pwl(0 0 100n 0 102n {vdd} 250n {vdd} 252n 0 400n 0 402n {vdd})
rprobe_vddl probe_vddl_src probe_vddl 1
rprobe_vddh probe_vddh_src probe_vddh 1
cprobe_vddl probe_vddl 0 10p
cprobe_vddh probe_vddh 0 10p
rprobe probe_src probe_in 50
xprobe_buffer probe_line probe_in probe_vddl 0 sg13g2_buf_2
cprobe_line probe_line 0 5f
xprobe probe_line probe_driven 0 0 probe_vddl probe_vddh 0 level_shifter
cprobe_driven probe_driven 0 40f
xprobe_r probe_driven probe_gate 0 rhigh w=0.5u l=4.762u b=0
xprobe_m 0 probe_gate 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u

.save v(vddl_vddl_first_1us) v(vddh_vddl_first_1us) v(rst_vddl_first_1us) v(det_vddl_first_1us) v(thru_vddl_first_1us) v(pad_vddl_first_1us) v(vddl_vddl_first_10us) v(vddh_vddl_first_10us) v(rst_vddl_first_10us) v(det_vddl_first_10us) v(thru_vddl_first_10us) v(pad_vddl_first_10us) v(vddl_vddh_first_1us) v(vddh_vddh_first_1us) v(rst_vddh_first_1us) v(det_vddh_first_1us) v(thru_vddh_first_1us) v(pad_vddh_first_1us) v(vddl_vddh_first_10us) v(vddh_vddh_first_10us) v(rst_vddh_first_10us) v(det_vddh_first_10us) v(thru_vddh_first_10us) v(pad_vddh_first_10us) v(vddl_dip_0v_0p2us) v(vddh_dip_0v_0p2us) v(rst_dip_0v_0p2us) v(det_dip_0v_0p2us) v(thru_dip_0v_0p2us) v(pad_dip_0v_0p2us) v(vddl_dip_0v_1us) v(vddh_dip_0v_1us) v(rst_dip_0v_1us) v(det_dip_0v_1us) v(thru_dip_0v_1us) v(pad_dip_0v_1us) v(vddl_dip_0v_5us) v(vddh_dip_0v_5us) v(rst_dip_0v_5us) v(det_dip_0v_5us) v(thru_dip_0v_5us) v(pad_dip_0v_5us) v(vddl_dip_0p7v) v(vddh_dip_0p7v) v(rst_dip_0p7v) v(det_dip_0p7v) v(thru_dip_0p7v) v(pad_dip_0p7v) v(vddl_dip_0p6v) v(vddh_dip_0p6v) v(rst_dip_0p6v) v(det_dip_0p6v) v(thru_dip_0p6v) v(pad_dip_0p6v) v(vddl_vddl_first_1ms) v(vddh_vddl_first_1ms) v(rst_vddl_first_1ms) v(det_vddl_first_1ms) v(thru_vddl_first_1ms) v(pad_vddl_first_1ms) v(vddl_vddh_first_1ms) v(vddh_vddh_first_1ms) v(rst_vddh_first_1ms) v(det_vddh_first_1ms) v(thru_vddh_first_1ms) v(pad_vddh_first_1ms) v(probe_gate)
.control
set wr_singlescale

* FAST CASES
tran 20n 72u
wrdata por.txt v(vddl_vddl_first_1us) v(vddh_vddl_first_1us) v(rst_vddl_first_1us) v(det_vddl_first_1us) v(thru_vddl_first_1us) v(pad_vddl_first_1us) v(vddl_vddl_first_10us) v(vddh_vddl_first_10us) v(rst_vddl_first_10us) v(det_vddl_first_10us) v(thru_vddl_first_10us) v(pad_vddl_first_10us) v(vddl_vddh_first_1us) v(vddh_vddh_first_1us) v(rst_vddh_first_1us) v(det_vddh_first_1us) v(thru_vddh_first_1us) v(pad_vddh_first_1us) v(vddl_vddh_first_10us) v(vddh_vddh_first_10us) v(rst_vddh_first_10us) v(det_vddh_first_10us) v(thru_vddh_first_10us) v(pad_vddh_first_10us) v(vddl_dip_0v_0p2us) v(vddh_dip_0v_0p2us) v(rst_dip_0v_0p2us) v(det_dip_0v_0p2us) v(thru_dip_0v_0p2us) v(pad_dip_0v_0p2us) v(vddl_dip_0v_1us) v(vddh_dip_0v_1us) v(rst_dip_0v_1us) v(det_dip_0v_1us) v(thru_dip_0v_1us) v(pad_dip_0v_1us) v(vddl_dip_0v_5us) v(vddh_dip_0v_5us) v(rst_dip_0v_5us) v(det_dip_0v_5us) v(thru_dip_0v_5us) v(pad_dip_0v_5us) v(vddl_dip_0p7v) v(vddh_dip_0p7v) v(rst_dip_0p7v) v(det_dip_0p7v) v(thru_dip_0p7v) v(pad_dip_0p7v) v(vddl_dip_0p6v) v(vddh_dip_0p6v) v(rst_dip_0p6v) v(det_dip_0p6v) v(thru_dip_0p6v) v(pad_dip_0p6v)

* SLOW CASES
* The other cases are held at 0 V, so that only the slow ramps set the step.
destroy all
alter @vl_vddl_first_1us[pwl] = [ 0 0 1 0 ]
alter @vh_vddl_first_1us[pwl] = [ 0 0 1 0 ]
alter @vl_vddl_first_10us[pwl] = [ 0 0 1 0 ]
alter @vh_vddl_first_10us[pwl] = [ 0 0 1 0 ]
alter @vl_vddh_first_1us[pwl] = [ 0 0 1 0 ]
alter @vh_vddh_first_1us[pwl] = [ 0 0 1 0 ]
alter @vl_vddh_first_10us[pwl] = [ 0 0 1 0 ]
alter @vh_vddh_first_10us[pwl] = [ 0 0 1 0 ]
alter @vl_dip_0v_0p2us[pwl] = [ 0 0 1 0 ]
alter @vh_dip_0v_0p2us[pwl] = [ 0 0 1 0 ]
alter @vl_dip_0v_1us[pwl] = [ 0 0 1 0 ]
alter @vh_dip_0v_1us[pwl] = [ 0 0 1 0 ]
alter @vl_dip_0v_5us[pwl] = [ 0 0 1 0 ]
alter @vh_dip_0v_5us[pwl] = [ 0 0 1 0 ]
alter @vl_dip_0p7v[pwl] = [ 0 0 1 0 ]
alter @vh_dip_0p7v[pwl] = [ 0 0 1 0 ]
alter @vl_dip_0p6v[pwl] = [ 0 0 1 0 ]
alter @vh_dip_0p6v[pwl] = [ 0 0 1 0 ]
alter @vc_dip_0v_0p2us[pwl] = [ 0 0 1 0 ]
alter @vc_dip_0v_1us[pwl] = [ 0 0 1 0 ]
alter @vc_dip_0v_5us[pwl] = [ 0 0 1 0 ]
alter @vc_dip_0p7v[pwl] = [ 0 0 1 0 ]
alter @vc_dip_0p6v[pwl] = [ 0 0 1 0 ]
tran 1u 1.25m
wrdata por_slow.txt v(vddl_vddl_first_1ms) v(vddh_vddl_first_1ms) v(rst_vddl_first_1ms) v(det_vddl_first_1ms) v(thru_vddl_first_1ms) v(pad_vddl_first_1ms) v(vddl_vddh_first_1ms) v(vddh_vddh_first_1ms) v(rst_vddh_first_1ms) v(det_vddh_first_1ms) v(thru_vddh_first_1ms) v(pad_vddh_first_1ms)

* PROBE LEVEL
* Each trial runs 0.55 us with the probe's VDDL held, and ends before any case leaves 0 V. The probe
* works at a level when its gate is within 10% of the rail 100 ns after the falling and the second
* rising edge. The level is bisected to 4 mV.
let level = @vprobe_top[dc]
set top = "$&level"
let level = @vprobe_vddh[dc]
set rail = "$&level"
set low = 0.3
set high = $top
set trial = $top
set found = 1
let gap = $high - $low
while gap > 0.004
  alter @vprobe_vddl[dc] = $trial
  destroy all
  tran 1n 0.55u
  meas tran after_fall find v(probe_gate) at=350n
  meas tran after_rise find v(probe_gate) at=500n
  let works = (after_fall le 0.1*$rail) and (after_rise ge 0.9*$rail)
  if works
    set high = $trial
  else
    if $trial eq $top
      set found = 0
      break
    end
    set low = $trial
  end
  let middle = ($low + $high)/2
  set trial = "$&middle"
  let gap = $high - $low
end
if $found
  echo "$high" > por_probe.txt
else
  echo "the probe does not switch at full VDDL" > por_probe.txt
end
.endc
.end
