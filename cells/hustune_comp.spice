.subckt hustune_comp inp inn pol out ibias vdd vss

* BIAS
* Every gain stage takes its current from ibias. The PMOS fingers are all 8 um wide, so the
* mirrors match finger for finger.
Xbias ibias ibias vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=96.6u pd=96.6u ; 10 uA diode in weak inversion, Vsg 0.45 V at slow, so the tail keeps its room
Xnref nb ibias vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=96.6u pd=96.6u ; 10.6 uA into the NMOS reference at tt
Xnd nb nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 4 um fingers like stage 2's tail

* INPUT STAGE
* The sinks take their gate from the centre of the two load resistors, so the stage sets its own
* common mode and no DC current flows in the resistors. Their source resistors lower the sinks'
* gm to 0.15 mS, a sixth of the pair's, which keeps their threshold mismatch small at the input.
* Short sinks make the output common mode follow the NMOS threshold, as stage 2's tail needs:
* 0.66, 0.62 and 0.55 V at slow, tt and fast, where the pair's sources sit at 0.91, 0.83 and 0.74 V.
Xtail1 s1 ibias vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48 as=115.2p ad=115.2p ps=768.6u pd=768.6u ; 80 uA at tt, 74 at slow with 72 mV beyond saturation
Xin1p o1n inp s1 s1 sg13_lv_pmos w=128u l=0.25u ng=16 as=38.4p ad=38.4p ps=256.6u pd=256.6u ; 110 fF of gate a side at tt, so the reference edge is not slowed; weak inversion, gm 0.91 mS at tt, 42 mV beyond saturation at fast
Xin1n o1p inn s1 s1 sg13_lv_pmos w=128u l=0.25u ng=16 as=38.4p ad=38.4p ps=256.6u pd=256.6u
Xsink1p o1p c1 d1p vss sg13_lv_nmos w=6u l=0.26u as=1.8p ad=1.8p ps=12.6u pd=12.6u
Xsink1n o1n c1 d1n vss sg13_lv_nmos w=6u l=0.26u as=1.8p ad=1.8p ps=12.6u pd=12.6u
Xrs1p d1p vss vss rsil w=0.5u l=340u ; 4.8 kOhm, 0.18 V at tt
Xrs1n d1n vss vss rsil w=0.5u l=340u
Xr1p o1p c1 vss rsil w=0.5u l=430u ; 6 kOhm a side, stage gain 4.5 at tt against a 0.69 ns pole
Xr1n o1n c1 vss rsil w=0.5u l=430u

* GAIN STAGE 2
* Half-strength cross-coupled loads double the gain of the diode loads without hysteresis.
Xtail2 s2 nb vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; 38 uA at tt, 69 mV beyond saturation at fast
Xin2p o2n o1p s2 vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 2 um2, its mismatch divided by stage 1's gain
Xin2n o2p o1n s2 vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xd2p o2p o2p vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; Vsg 0.62 V at slow, so stage 2's outputs stay above its sources
Xd2n o2n o2n vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xx2p o2p o2n vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xx2n o2n o2p vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* OUTPUT STAGE
* Copies of stage 2's diode loads, folded into an NMOS mirror, give one high-gain node (o3).
* Its current is a mirror ratio of ibias, so the stage needs no tail.
Xm3p m3 o2p vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 13 uA at tt, a copy of Xd2p
Xm3n o3 o2n vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xm3d m3 m3 vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm3o o3 m3 vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* LOGIC LEVEL
* With the inputs equal, o3 rests at Xm3d's Vgs and the first inverter draws 1 to 6 uA.
Xinv0n c0b o3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xinv0p c0b o3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv1n c c0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xinv1p c c0b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv2n cb c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; complement for the polarity gate
Xinv2p cb c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* POLARITY
Xpinv1n polb pol vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum, static input
Xpinv1p polb pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xpinv2n polt polb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xpinv2p polt polb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* AOI22 gives c xor pol
Xaoin1 x c xa vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; double width for the two-high stack
Xaoin2 xa polt vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
Xaoin3 x cb xb vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
Xaoin4 xb polb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
Xaoip1 xc c vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
Xaoip2 xc polt vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
Xaoip3 x cb xc vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
Xaoip4 x polb xc vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u

* OUTPUT BUFFER
Xobuf1n xo x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; small first buffer
Xobuf1p xo x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xobuf2n out xo vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the detector input and its wire
Xobuf2p out xo vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends hustune_comp
