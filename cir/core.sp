.subckt core n16_in n16_out n05 n2_in n2_out n1 n4_in n4_out ncomp n8_in n8_out
+ g_thru16 g_pad16 g_thru8 g_pad8 g_thru4 g_pad4 g_thru2 g_pad2 g_shunt1 g_shunt05
+ g_comp0 g_comp1 g_comp2 g_comp3 g_replica_off rep_tap ref_tap vddh vss

* LINE SECTIONS
x16 n16_in n16_out g_thru16 g_pad16 vddh vss att_16db
x05 n05 g_shunt05 vddh vss att_0p5db
x2 n2_in n2_out g_thru2 g_pad2 vddh vss att_2db
x1 n1 g_shunt1 vddh vss att_1db
x4 n4_in n4_out g_thru4 g_pad4 vddh vss att_4db
xcomp ncomp g_comp0 g_comp1 g_comp2 g_comp3 vddh vss comp
x8 n8_in n8_out g_thru8 g_pad8 vddh vss att_8db

* CALIBRATION REPLICA
xreplica rep_tap ref_tap g_replica_off g_comp0 g_comp1 g_comp2 vddh vss replica
.ends core
