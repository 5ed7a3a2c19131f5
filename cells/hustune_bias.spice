.subckt hustune_bias ibias n1 n2 n3 n4 vdd vss

* INPUT DIODE
* L of 2 um keeps the mirror ratio within a few percent over Vds
XMP0 ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* reference legs for the NMOS mirror and its cascode bias
XMP1 nref ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMP2 ncas ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* NMOS MIRROR
* wide-swing cascode: mirror gate taken from the cascode's drain
XMNC0 nref ncas nmid0 vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMN0 nmid0 nref vss vss sg13_lv_nmos w=6u l=2u as=1.8p ad=1.8p ps=12.6u pd=12.6u
* quarter-size diode sets the cascode gate one overdrive above the mirror
XMNB ncas ncas vss vss sg13_lv_nmos w=1.5u l=2u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* OUTPUTS
* n1 filter, n2 squaring comparator, n3 reference comparator, n4 detector
XMNC1 n1 ncas nmid1 vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMN1 nmid1 nref vss vss sg13_lv_nmos w=6u l=2u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMNC2 n2 ncas nmid2 vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMN2 nmid2 nref vss vss sg13_lv_nmos w=6u l=2u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMNC3 n3 ncas nmid3 vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMN3 nmid3 nref vss vss sg13_lv_nmos w=6u l=2u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMNC4 n4 ncas nmid4 vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMN4 nmid4 nref vss vss sg13_lv_nmos w=6u l=2u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* WIRE LOADS
* estimated routing to the four blocks
Cw1 n1 vss 20f
Cw2 n2 vss 10f
Cw3 n3 vss 10f
Cw4 n4 vss 10f
Cwr nref vss 5f
.ends
