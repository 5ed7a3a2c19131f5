.subckt hustune_comp inp inn pol out ibias vdd vss

* BIAS
Xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 10 uA diode, long L for mirror accuracy

* INPUT STAGE
* The sinks take their gate from the centre of the two load resistors, so the stage sets its
* own common mode and the sinks' threshold mismatch is divided by the stage gain of about 8.
* No DC current flows in the resistors, so their mismatch changes only the gain.
Xtail1 s1 ibias vdd vdd sg13_lv_pmos w=18u l=1u ng=3 as=5.4p ad=5.4p ps=36.6u pd=36.6u ; 90 uA, nine times the diode
Xin1p o1n inp s1 s1 sg13_lv_pmos w=32u l=0.4u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; 12.8 um2 a side for 0.9 mV of pair offset, bulk on source
Xin1n o1p inn s1 s1 sg13_lv_pmos w=32u l=0.4u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u
Xsink1p o1p c1 vss vss sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; gate near 0.55 V puts the outputs at the next stage's trip point
Xsink1n o1n c1 vss vss sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xr1p o1p c1 vss rsil w=0.5u l=1428u ; 20 kOhm a side, gain against the stage pole
Xr1n o1n c1 vss rsil w=0.5u l=1428u

* INVERTER GAIN STAGE 2
* Diode-connected inverters set every later stage at the inverter trip point, and the
* half-strength cross-coupled pair raises the differential gain without hysteresis.
* Stage 2 is 1.5 times the width of stage 3, because its mismatch is divided only by stage 1.
* Both stages run at L = 0.26 um, four times the gate area of minimum devices at the same W/L:
* their mismatch made up about two thirds of comp_offset's variance (scratch offset-bench runs
* with each group scaled), and the offset bench's sigma went from 2.24 to 1.70 mV over its 40
* samples (CI run 9).
Xmain2pn o2p o1n vss vss sg13_lv_nmos w=1.2u l=0.26u as=0.36p ad=0.36p ps=3u pd=3u ; 4/3 of the diode load
Xmain2pp o2p o1n vdd vdd sg13_lv_pmos w=2.4u l=0.26u as=0.72p ad=0.72p ps=5.4u pd=5.4u
Xmain2nn o2n o1p vss vss sg13_lv_nmos w=1.2u l=0.26u as=0.36p ad=0.36p ps=3u pd=3u
Xmain2np o2n o1p vdd vdd sg13_lv_pmos w=2.4u l=0.26u as=0.72p ad=0.72p ps=5.4u pd=5.4u
Xdio2pn o2p o2p vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.27p ad=0.27p ps=2.4u pd=2.4u
Xdio2pp o2p o2p vdd vdd sg13_lv_pmos w=1.8u l=0.26u as=0.54p ad=0.54p ps=4.2u pd=4.2u
Xdio2nn o2n o2n vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.27p ad=0.27p ps=2.4u pd=2.4u
Xdio2np o2n o2n vdd vdd sg13_lv_pmos w=1.8u l=0.26u as=0.54p ad=0.54p ps=4.2u pd=4.2u
Xcross2pn o2p o2n vss vss sg13_lv_nmos w=0.46u l=0.26u as=0.138p ad=0.138p ps=1.52u pd=1.52u ; half the diode strength, on the 10 nm width grid
Xcross2pp o2p o2n vdd vdd sg13_lv_pmos w=0.9u l=0.26u as=0.27p ad=0.27p ps=2.4u pd=2.4u
Xcross2nn o2n o2p vss vss sg13_lv_nmos w=0.46u l=0.26u as=0.138p ad=0.138p ps=1.52u pd=1.52u
Xcross2np o2n o2p vdd vdd sg13_lv_pmos w=0.9u l=0.26u as=0.27p ad=0.27p ps=2.4u pd=2.4u

* INVERTER GAIN STAGE 3
Xmain3pn o3p o2n vss vss sg13_lv_nmos w=0.8u l=0.26u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 4/3 of the diode load, stage gain about 3
Xmain3pp o3p o2n vdd vdd sg13_lv_pmos w=1.6u l=0.26u as=0.48p ad=0.48p ps=3.8u pd=3.8u
Xmain3nn o3n o2p vss vss sg13_lv_nmos w=0.8u l=0.26u as=0.24p ad=0.24p ps=2.2u pd=2.2u
Xmain3np o3n o2p vdd vdd sg13_lv_pmos w=1.6u l=0.26u as=0.48p ad=0.48p ps=3.8u pd=3.8u
Xdio3pn o3p o3p vss vss sg13_lv_nmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter
Xdio3pp o3p o3p vdd vdd sg13_lv_pmos w=1.2u l=0.26u as=0.36p ad=0.36p ps=3u pd=3u
Xdio3nn o3n o3n vss vss sg13_lv_nmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xdio3np o3n o3n vdd vdd sg13_lv_pmos w=1.2u l=0.26u as=0.36p ad=0.36p ps=3u pd=3u
Xcross3pn o3p o3n vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; half the diode strength
Xcross3pp o3p o3n vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xcross3nn o3n o3p vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcross3np o3n o3p vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* LOGIC LEVEL
* A current comparison of o3p against o3n trips at their crossing whatever their
* common mode, so rising and falling inputs see the same delay.
Xsep m o3p vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; matches seop
Xsen m m vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; mirror diode
Xseop c0 o3n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; 1.5 times the stage PMOS, a light load on o3
Xseon c0 m vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; mirror output
Xinv0n c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; restores full swing
Xinv0p c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv1n c c0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same 1:2 ratio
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
