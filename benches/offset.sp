Comparator offset: input-referred trip point of the squaring comparator

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
vcm vcm vss 0.45
vpol pol_source vss 0
rpol pol_source pol 1k

* INPUT
* The filter's output stage drives the comparator from about 100 ohm.
vid vid vss 0
bp inp_source vss v = v(vcm) + v(vid)/2
bn inn_source vss v = v(vcm) - v(vid)/2
rinp inp_source inp 100
rinn inn_source inn 100

* COMPARATOR AND ITS LOAD
xcomp inp inn pol out ibias vdd vss hustune_comp
xloadn outb out vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xloadp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.options method=gear reltol=1e-4
.csparam vddc={vdd}

.control
set num_threads=1
let half = vddc / 2
dc vid -40m 40m 0.05m
let trip = -1
meas dc trip when v(out)=half rise=1 > /dev/null
if trip gt -0.5
  let offset_mv = trip * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset search failed: the output did not cross half the supply"
end
.endc
.end
