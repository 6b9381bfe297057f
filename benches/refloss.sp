reference-state loss of the line around the drawn core
.include $ROOT/cir/rf_line.sp
.include $ROOT/cir/level_shifter.sp
.include $ROOT/cir/vddl_detect.sp
.options method=gear reltol=1e-4 noopiter klu

* SUPPLIES
vsupply_l vddl vss dc {vdd}
vsupply_h vddh vss dc {vddh}
vground vss 0 dc 0

* GATE DRIVE
* Reference state: through paths on, pads, shunt legs, comp legs and the replica off.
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

* PORTS
vport1 rf1 vss dc 0 ac 1 portnum 1 z0 50
vport2 rf2 vss dc 0 ac 0 portnum 2 z0 50

.control
sp lin 11 5g 6g
let loss = -db(s_2_1)
let loss6 = loss[10]
print frequency[10] loss
echo "reference_loss_db = $&loss6"
.endc
.end
