* CONTROLLER CAPTURE
* The routed controller clocks its up and dn captures (sg13g2_dfrbpq_1, D tied high, reset by
* arm) through three sg13g2_buf_4 of its clock tree. A pulse counts only where capture_up or
* capture_dn rises. The deck drives arm.
xupbuf1 up_tree1 up vdd vss sg13g2_buf_4
xupbuf2 up_tree2 up_tree1 vdd vss sg13g2_buf_4
xupbuf3 up_leaf up_tree2 vdd vss sg13g2_buf_4
xupcapture capture_up up_leaf vdd arm vdd vss sg13g2_dfrbpq_1
xdnbuf1 dn_tree1 dn vdd vss sg13g2_buf_4
xdnbuf2 dn_tree2 dn_tree1 vdd vss sg13g2_buf_4
xdnbuf3 dn_leaf dn_tree2 vdd vss sg13g2_buf_4
xdncapture capture_dn dn_leaf vdd arm vdd vss sg13g2_dfrbpq_1

* OTHER LOADS
* The probe capture on each leaf and the buf_4 of each level synchroniser are taken as the
* capacitance of their inputs, 2.6 to 2.8 fF and 3.0 to 3.5 fF in an AC run at tt with the
* input low and high, to keep the dead-zone rows' runs short.
cupprobe up_leaf vss 3f
cdnprobe dn_leaf vss 3f
cuplevel up vss 3f
cdnlevel dn vss 3f

* WIRE ESTIMATES
cup up vss 10f
cdn dn vss 10f
cuptree1 up_tree1 vss 5f
cdntree1 dn_tree1 vss 5f
cuptree2 up_tree2 vss 10f
cdntree2 dn_tree2 vss 10f
cupleaf up_leaf vss 5f
cdnleaf dn_leaf vss 5f
