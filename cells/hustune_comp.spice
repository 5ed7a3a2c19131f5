.subckt hustune_comp inp inn pol out ibias vdd vss

* BIAS
Xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 10 uA diode, long L for mirror accuracy
Xnbfeed nb ibias vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 10 uA copy to the NMOS bias
Xnbdiode nb nb vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; NMOS reference for the stage-1 sinks

* INPUT PAIR, SELF-BIASED INVERTER LOADS
Xtail1 s1 ibias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; 60 uA, six times the diode
Xin1p o1n inp s1 s1 sg13_lv_pmos w=20u l=0.3u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; wide and short: weak inversion for headroom at 1.08 V, bulk on source
Xin1n o1p inn s1 s1 sg13_lv_pmos w=20u l=0.3u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; matches in1p
Xsink1p o1p nb vss vss sg13_lv_nmos w=3u l=1u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; takes the 30 uA of each pair side, so the loads sit at their own trip point
Xsink1n o1n nb vss vss sg13_lv_nmos w=3u l=1u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; matches sink1p
* Diode-connected inverters set every stage at the inverter trip point.
Xdio1pn o1p o1p vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 1:2 ratio like every stage inverter
Xdio1pp o1p o1p vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter
Xdio1nn o1n o1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 1:2 ratio like every stage inverter
Xdio1np o1n o1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter

* INVERTER GAIN STAGE 2
Xmain2pn o2p o1n vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 4/3 of the diode load, stage gain about 3
Xmain2pp o2p o1n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 4/3 of the diode load, stage gain about 3
Xmain2nn o2n o1p vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 4/3 of the diode load, stage gain about 3
Xmain2np o2n o1p vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 4/3 of the diode load, stage gain about 3
Xdio2pn o2p o2p vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 1:2 ratio like every stage inverter
Xdio2pp o2p o2p vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter
Xdio2nn o2n o2n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 1:2 ratio like every stage inverter
Xdio2np o2n o2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter
* Half-strength cross-coupled inverters raise the differential gain and lower the
* common-mode gain; they stay weaker than the diode loads to avoid hysteresis.
Xcross2pn o2p o2n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; half the diode strength
Xcross2pp o2p o2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; half the diode strength
Xcross2nn o2n o2p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; half the diode strength
Xcross2np o2n o2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; half the diode strength

* INVERTER GAIN STAGE 3
Xmain3pn o3p o2n vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 4/3 of the diode load, stage gain about 3
Xmain3pp o3p o2n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 4/3 of the diode load, stage gain about 3
Xmain3nn o3n o2p vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 4/3 of the diode load, stage gain about 3
Xmain3np o3n o2p vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 4/3 of the diode load, stage gain about 3
Xdio3pn o3p o3p vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 1:2 ratio like every stage inverter
Xdio3pp o3p o3p vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter
Xdio3nn o3n o3n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 1:2 ratio like every stage inverter
Xdio3np o3n o3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; 1:2 ratio like every stage inverter
Xcross3pn o3p o3n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; half the diode strength
Xcross3pp o3p o3n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; half the diode strength
Xcross3nn o3n o3p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; half the diode strength
Xcross3np o3n o3p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; half the diode strength

* LOGIC LEVEL
* A current comparison of o3p against o3n trips at their crossing whatever their
* common mode, so rising and falling inputs see the same delay.
Xsep m o3p vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; matches seop
Xsen m m vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; mirror diode
Xseop c0 o3n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; 1.5 times the stage PMOS, a light load on o3
Xseon c0 m vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; mirror output
Xinv0n c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; restores full swing
Xinv0p c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; restores full swing
Xinv1n c c0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same 1:2 ratio
Xinv1p c c0b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same 1:2 ratio
Xinv2n cb c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; complement for the polarity gate
Xinv2p cb c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; complement for the polarity gate

* POLARITY
Xpinv1n polb pol vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum, static input
Xpinv1p polb pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; minimum, static input
Xpinv2n polt polb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum, static input
Xpinv2p polt polb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; minimum, static input
* AOI22 gives c xor pol
Xaoin1 x c xa vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; double width for the two-high stack
Xaoin2 xa polt vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; double width for the two-high stack
Xaoin3 x cb xb vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; double width for the two-high stack
Xaoin4 xb polb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; double width for the two-high stack
Xaoip1 xc c vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u ; double width for the two-high stack
Xaoip2 xc polt vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u ; double width for the two-high stack
Xaoip3 x cb xc vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u ; double width for the two-high stack
Xaoip4 x polb xc vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u ; double width for the two-high stack

* OUTPUT BUFFER
Xobuf1n xo x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; small first buffer
Xobuf1p xo x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small first buffer
Xobuf2n out xo vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the detector input and its wire
Xobuf2p out xo vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives the detector input and its wire

* WIRE ESTIMATE
Cwirex x vss 1f ; wire estimate, also keeps the gate output off a zero-capacitance step
.ends hustune_comp
