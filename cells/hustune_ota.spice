.subckt hustune_ota inp inn outp outn vcm ibias vdd vss drive=3

* BIAS
* The mirrors from ibias run at L = 0.5 um for a low saturation voltage at the tails. At L = 1 um
* the input tail had 45 mV and the feedback tail 23 mV of margin at ss, 1.08 V, -20 C.
xmb ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xmb2 nb ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xmnb nb nb vss vss sg13_lv_nmos w=2u l=1u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xmnm ph nb vss vss sg13_lv_nmos w=4u l=1u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}   ; 20 uA into the pull-up diode
xmph ph ph vdd vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}   ; high density, pull-ups have 0.6 V of room

* INPUT STAGE
xmt tail ibias vdd vdd sg13_lv_pmos w=168u l=0.5u ng=21 as={168u*0.3u} ad={168u*0.3u} ps={2*(168u+0.3u)} pd={2*(168u+0.3u)}   ; 70 uA
* Wide pair in weak inversion so the tail keeps 50 mV of margin at ss, 1.08 V, -20 C, and 60 um2 a side for offset
xm1 x1n inp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as={120u*0.3u} ad={120u*0.3u} ps={2*(120u+0.3u)} pd={2*(120u+0.3u)}
xm2 x1p inn tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as={120u*0.3u} ad={120u*0.3u} ps={2*(120u+0.3u)} pd={2*(120u+0.3u)}
xm3 x1n cmc vss vss sg13_lv_nmos w=6u l=1u as={6u*0.3u} ad={6u*0.3u} ps={2*(6u+0.3u)} pd={2*(6u+0.3u)}   ; small gate so the feedback pole stays high
xm4 x1p cmc vss vss sg13_lv_nmos w=6u l=1u as={6u*0.3u} ad={6u*0.3u} ps={2*(6u+0.3u)} pd={2*(6u+0.3u)}
* Start-up bleed. With the outputs stuck high the pair is cut off and the feedback turns the loads off,
* so this current lifts the second-stage gates and pulls the outputs down.
xma1 x1n ibias vdd vdd sg13_lv_pmos w=9.6u l=0.5u as={9.6u*0.3u} ad={9.6u*0.3u} ps={2*(9.6u+0.3u)} pd={2*(9.6u+0.3u)}
xma2 x1p ibias vdd vdd sg13_lv_pmos w=9.6u l=0.5u as={9.6u*0.3u} ad={9.6u*0.3u} ps={2*(9.6u+0.3u)} pd={2*(9.6u+0.3u)}

* OUTPUT STAGE
xm5 outp x1n vss vss sg13_lv_nmos w={8u*drive} l=0.3u ng={2*drive} as={8u*drive*0.3u} ad={8u*drive*0.3u} ps={2*(8u*drive+0.3u)} pd={2*(8u*drive+0.3u)}
xm6 outn x1p vss vss sg13_lv_nmos w={8u*drive} l=0.3u ng={2*drive} as={8u*drive*0.3u} ad={8u*drive*0.3u} ps={2*(8u*drive+0.3u)} pd={2*(8u*drive+0.3u)}
xm7 outp ph vdd vdd sg13_lv_pmos w={30u*drive} l=0.5u ng={3*drive} as={30u*drive*0.3u} ad={30u*drive*0.3u} ps={2*(30u*drive+0.3u)} pd={2*(30u*drive+0.3u)}   ; 150 uA per drive step
xm8 outn ph vdd vdd sg13_lv_pmos w={30u*drive} l=0.5u ng={3*drive} as={30u*drive*0.3u} ad={30u*drive*0.3u} ps={2*(30u*drive+0.3u)} pd={2*(30u*drive+0.3u)}

* COMPENSATION
xrcp x1n zp vss rsil w=1u l=250u
xccp zp outp cap_cmim w=14u l=14u
xrcn x1p zn vss rsil w=1u l=250u
xccn zn outn cap_cmim w=14u l=14u

* COMMON-MODE FEEDBACK
xrsp outp cms vss rsil w=0.5u l=727u
xrsn outn cms vss rsil w=0.5u l=727u
* Bypass caps across the sense resistors cancel the pole of the sense node in the common-mode loop.
xcsp outp cms cap_cmim w=9u l=9u
xcsn outn cms cap_cmim w=9u l=9u
xmct ctail ibias vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 as={96u*0.3u} ad={96u*0.3u} ps={2*(96u+0.3u)} pd={2*(96u+0.3u)}   ; 40 uA
xmc1 cmc cms ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4 as={40u*0.3u} ad={40u*0.3u} ps={2*(40u+0.3u)} pd={2*(40u+0.3u)}   ; weak inversion for tail headroom
xmc2 cmr vcm ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4 as={40u*0.3u} ad={40u*0.3u} ps={2*(40u+0.3u)} pd={2*(40u+0.3u)}
xmd1 cmc cmc vss vss sg13_lv_nmos w=3.5u l=1u as={3.5u*0.3u} ad={3.5u*0.3u} ps={2*(3.5u+0.3u)} pd={2*(3.5u+0.3u)}
xmd2 cmr cmr vss vss sg13_lv_nmos w=3.5u l=1u as={3.5u*0.3u} ad={3.5u*0.3u} ps={2*(3.5u+0.3u)} pd={2*(3.5u+0.3u)}

* WIRE LOADS (estimated)
cw1 x1n vss 3f
cw2 x1p vss 3f
cw3 outp vss 5f
cw4 outn vss 5f
.ends hustune_ota
