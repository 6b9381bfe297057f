reference state input compression at 5.8 GHz
.include $ROOT/cir/rf_line.sp
.options method=gear reltol=1e-4 klu

* SUPPLIES
vsupply_l vddl vss dc {vdd}
vsupply_h vddh vss dc {vddh}
vground vss 0 dc 0

* GATE DRIVE
* Reference state: through paths on, pads, shunt legs, comp legs and the replicas off.
xdetect detect vddl vddh vss vddl_detect
vhigh logic_high vss dc {vdd}
vlow logic_low vss dc 0
xshift_thru16 logic_high g_thru16 vss detect vddl vddh vss level_shifter
xshift_thru8 logic_high g_thru8 vss detect vddl vddh vss level_shifter
xshift_thru4 logic_high g_thru4 vss detect vddl vddh vss level_shifter
xshift_thru2 logic_high g_thru2 vss detect vddl vddh vss level_shifter
xshift_pad16 logic_low g_pad16 detect vss vddl vddh vss level_shifter
xshift_pad8 logic_low g_pad8 detect vss vddl vddh vss level_shifter
xshift_pad4 logic_low g_pad4 detect vss vddl vddh vss level_shifter
xshift_pad2 logic_low g_pad2 detect vss vddl vddh vss level_shifter
xshift_shunt1 logic_low g_shunt1 detect vss vddl vddh vss level_shifter
xshift_shunt05 logic_low g_shunt05 detect vss vddl vddh vss level_shifter
xshift_comp0 logic_low g_comp0 detect vss vddl vddh vss level_shifter
xshift_comp1 logic_low g_comp1 detect vss vddl vddh vss level_shifter
xshift_comp2 logic_low g_comp2 detect vss vddl vddh vss level_shifter
xshift_comp3 logic_low g_comp3 detect vss vddl vddh vss level_shifter
xshift_replica_off logic_high g_replica_off vss detect vddl vddh vss level_shifter

* LINE
xline rf1 rf2 g_thru16 g_pad16 g_thru8 g_pad8 g_thru4 g_pad4 g_thru2 g_pad2 g_shunt1 g_shunt05
+ g_comp0 g_comp1 g_comp2 g_comp3 g_replica_off rep_tap ref_tap vddh vss rf_line
cload_rep rep_tap vss 20f ; comparator input and wire estimate
cload_ref ref_tap vss 20f ; comparator input and wire estimate

* SOURCE AND LOAD
vsource source vss dc 0 sin(0 0.02 5.8g)
rsource source rf1 50
rload rf2 vss 50

* The gate, body and ring networks behind their rhigh resistors settle within 20 ns of the tone's start:
* read from 20 and from 30 ns, the gain at 14 and 16 dBm moved by -0.004 and -0.009 dB. So each power
* runs 21.8 ns and the gain is read on the fundamental over the ten cycles from 20 ns, and the gain over
* the ten cycles from 10 ns is printed beside it. The output is resampled at an 80th of a cycle so that the
* window holds whole cycles, and the step is held to that too, since a step twice as long moved the
* small-signal gain by 0.05 dB.
.control
set noaskquit
let cycle = 1/5.8e9
let step = cycle/80

* SMALL-SIGNAL GAIN
* At 0 dBm nothing rectifies, and the gain read at 10 ns is the settled one within 0.001 dB.
let amplitude = sqrt(8*50*1e-3*10^(0/10))
alter @vsource[sin] = [ 0 $&amplitude 5.8g ]
tran $&step 11.8n 10n
linearize v(rf2)
let inside = (time ge 10n) and (time lt 10n + 10*cycle)
let in_phase = 2*mean(inside*v(rf2)*cos(2*pi*5.8e9*time))/mean(inside)
let quadrature = 2*mean(inside*v(rf2)*sin(2*pi*5.8e9*time))/mean(inside)
let reference = 20*log10(sqrt(in_phase^2 + quadrature^2)/amplitude)
set reference = "$&reference"
echo "small_signal_gain_db = $&reference"

* COMPRESSION
* Available power in 2 dB steps from 16 dBm until the gain has dropped by 1 dB.
set previous_dbm = 0
set previous_compression = 0
let p1db = 99
foreach dbm 16 18 20 22 24
  let amplitude = sqrt(8*50*1e-3*10^($dbm/10))
  alter @vsource[sin] = [ 0 $&amplitude 5.8g ]
  tran $&step 21.8n 10n
  linearize v(rf2)
  let wave = v(rf2)
  let phase = 2*pi*5.8e9*time
  let early = (time ge 10n) and (time lt 10n + 10*cycle)
  let late = (time ge 20n) and (time lt 20n + 10*cycle)
  let early_gain = 20*log10(sqrt((2*mean(early*wave*cos(phase))/mean(early))^2 + (2*mean(early*wave*sin(phase))/mean(early))^2)/amplitude)
  let late_gain = 20*log10(sqrt((2*mean(late*wave*cos(phase))/mean(late))^2 + (2*mean(late*wave*sin(phase))/mean(late))^2)/amplitude)
  let compression = $reference - late_gain
  let drift = late_gain - early_gain
  echo "at $dbm dBm: compression $&compression dB, gain moved $&drift dB from 10 to 20 ns"
  if compression >= 1
    let p1db = $previous_dbm + ($dbm - $previous_dbm)*(1 - $previous_compression)/(compression - $previous_compression)
    break
  end
  set previous_dbm = $dbm
  set previous_compression = "$&compression"
end
if p1db < 99
  echo "input_p1db_dbm = $&p1db"
else
  echo "no 1 dB compression up to 24 dBm"
end
.endc
.end
