.subckt hustune_ota inp inn outp outn vcm ibias vdd vss drive=3
* The common-mode feedback amplifier is a subcircuit of its own, so that the stability bench can
* break the common-mode loop between it and the loads' gates, and at the sense gate.
xcore inp inn outp outn cmc cms nb ibias vdd vss hustune_ota_core drive={drive}
xcmfb cms cmc vcm nb ibias vdd vss hustune_ota_cmfb
.ends hustune_ota

.subckt hustune_ota_core inp inn outp outn cmc cms nb ibias vdd vss drive=3

* BIAS
* The mirrors from ibias run at L = 0.5 um for a low saturation voltage at the tails. At L = 1 um
* the input tail had 45 mV and the feedback tail 23 mV of margin at ss, 1.08 V, -20 C.
xmb ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}   ; 10.2 uA at tt from the filter
xmb2 nr ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}   ; 10.6 uA, 0.2 V more Vds than xmb at tt
* The pull-up reference is an NMOS mirror whose cascodes take their gate one resistor drop above
* the mirror gate, so xmnb and xmnm both sit at 0.19 V. Every finger is 2 um wide, because a single
* 4 um finger carries 10 % more than two 2 um ones at the same bias.
xrn nr nb vss rsil w=0.5u l=1500u   ; 21 kOhm
xmnbc nb nr nbs vss sg13_lv_nmos w=4u l=1u ng=2 as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xmnb nbs nb vss vss sg13_lv_nmos w=4u l=1u ng=2 as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xmnmc ph nr nms vss sg13_lv_nmos w=10u l=1u ng=5 as={10u*0.3u} ad={10u*0.3u} ps={2*(10u+0.3u)} pd={2*(10u+0.3u)}
xmnm nms nb vss vss sg13_lv_nmos w=10u l=1u ng=5 as={10u*0.3u} ad={10u*0.3u} ps={2*(10u+0.3u)} pd={2*(10u+0.3u)}   ; 2.5 times xmnb, 26.5 uA
xmph ph ph vdd vdd sg13_lv_pmos w=5u l=0.5u as={5u*0.3u} ad={5u*0.3u} ps={2*(5u+0.3u)} pd={2*(5u+0.3u)}   ; one finger of the pull-ups

* INPUT STAGE
xmt tail ibias vdd vdd sg13_lv_pmos w=168u l=0.5u ng=21 as={168u*0.3u} ad={168u*0.3u} ps={2*(168u+0.3u)} pd={2*(168u+0.3u)}   ; 71 uA at tt
* Wide pair in weak inversion so the tail keeps 50 mV of margin at ss, 1.08 V, -20 C, and 60 um2 a side for offset
xm1 x1n inp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as={120u*0.3u} ad={120u*0.3u} ps={2*(120u+0.3u)} pd={2*(120u+0.3u)}
xm2 x1p inn tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as={120u*0.3u} ad={120u*0.3u} ps={2*(120u+0.3u)} pd={2*(120u+0.3u)}
* The loads set most of the filter's offset. At L = 2 um and W/L = 1.75 their gm is 0.29 of the
* pair's at tt (0.49 at 6u/1u) on 7 um2 against 6, so the feedback pole keeps about its gate area.
xm3 x1n cmc vss vss sg13_lv_nmos w=3.5u l=2u as={3.5u*0.3u} ad={3.5u*0.3u} ps={2*(3.5u+0.3u)} pd={2*(3.5u+0.3u)}   ; 39 uA, Vds 0.51 V against Vdsat 0.31 V at tt, 0.47 against 0.39 at fast
xm4 x1p cmc vss vss sg13_lv_nmos w=3.5u l=2u as={3.5u*0.3u} ad={3.5u*0.3u} ps={2*(3.5u+0.3u)} pd={2*(3.5u+0.3u)}
* Start-up bleed. With the outputs stuck high the pair is cut off and the feedback turns the loads off,
* so this current lifts the second-stage gates and pulls the outputs down.
xma1 x1n ibias vdd vdd sg13_lv_pmos w=9.6u l=0.5u as={9.6u*0.3u} ad={9.6u*0.3u} ps={2*(9.6u+0.3u)} pd={2*(9.6u+0.3u)}   ; 4.2 uA
xma2 x1p ibias vdd vdd sg13_lv_pmos w=9.6u l=0.5u as={9.6u*0.3u} ad={9.6u*0.3u} ps={2*(9.6u+0.3u)} pd={2*(9.6u+0.3u)}

* OUTPUT STAGE
xm5 outp x1n vss vss sg13_lv_nmos w={8u*drive} l=0.3u ng={2*drive} as={8u*drive*0.3u} ad={8u*drive*0.3u} ps={2*(8u*drive+0.3u)} pd={2*(8u*drive+0.3u)}
xm6 outn x1p vss vss sg13_lv_nmos w={8u*drive} l=0.3u ng={2*drive} as={8u*drive*0.3u} ad={8u*drive*0.3u} ps={2*(8u*drive+0.3u)} pd={2*(8u*drive+0.3u)}
xm7 outp ph vdd vdd sg13_lv_pmos w={30u*drive} l=0.5u ng={6*drive} as={30u*drive*0.3u} ad={30u*drive*0.3u} ps={2*(30u*drive+0.3u)} pd={2*(30u*drive+0.3u)}   ; 160 uA per drive step at tt, 136 at slow, 194 at fast
xm8 outn ph vdd vdd sg13_lv_pmos w={30u*drive} l=0.5u ng={6*drive} as={30u*drive*0.3u} ad={30u*drive*0.3u} ps={2*(30u*drive+0.3u)} pd={2*(30u*drive+0.3u)}

* COMPENSATION
* 15 um squares hold 63 degrees of differential margin at fast with the output stage at its
* stated current, and the lead resistors of the banks are nulled to the bandwidth they leave.
xrcp x1n zp vss rsil w=1u l=250u
xccp zp outp cap_cmim w=15u l=15u
xrcn x1p zn vss rsil w=1u l=250u
xccn zn outn cap_cmim w=15u l=15u

* COMMON-MODE SENSE
xrsp outp cms vss rsil w=0.5u l=727u
xrsn outn cms vss rsil w=0.5u l=727u
* Bypass caps across the sense resistors cancel the pole of the sense node in the common-mode loop.
xcsp outp cms cap_cmim w=9u l=9u
xcsn outn cms cap_cmim w=9u l=9u

* LEVEL SHIFT
* Equal sinks at the sense node and at the reference gate (xmlr, in the feedback amplifier) lower
* both feedback gates by 74 mV, which gives the feedback tail as much more Vds. The reference
* repeats the sense network, so the output common mode stays at vcm. The shift is sized for the
* feedback tail at ss with fast passives when cold, and at fast it leaves the feedback pair in
* triode, where the common-mode loop still keeps 63 degrees of margin.
xmls cms nb vss vss sg13_lv_nmos w=4.6u l=1u as={4.6u*0.3u} ad={4.6u*0.3u} ps={2*(4.6u+0.3u)} pd={2*(4.6u+0.3u)}   ; 15.7 uA at tt, for the feedback pair's larger Vsg at 40 uA

* WIRE LOADS (estimated)
cw1 x1n vss 3f
cw2 x1p vss 3f
cw3 outp vss 5f
cw4 outn vss 5f
.ends hustune_ota_core

.subckt hustune_ota_cmfb cms cmc vcm nb ibias vdd vss

* REFERENCE GATE
xmlr cmref nb vss vss sg13_lv_nmos w=4.6u l=1u as={4.6u*0.3u} ad={4.6u*0.3u} ps={2*(4.6u+0.3u)} pd={2*(4.6u+0.3u)}
xrrp vcm cmref vss rsil w=0.5u l=727u
xrrn vcm cmref vss rsil w=0.5u l=727u
xcrp vcm cmref cap_cmim w=9u l=9u
xcrn vcm cmref cap_cmim w=9u l=9u

* FEEDBACK AMPLIFIER
xmct ctail ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24 as={192u*0.3u} ad={192u*0.3u} ps={2*(192u+0.3u)} pd={2*(192u+0.3u)}   ; 80 uA at tt, so each diode matches a load 1:1
xmc1 cmc cms ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4 as={40u*0.3u} ad={40u*0.3u} ps={2*(40u+0.3u)} pd={2*(40u+0.3u)}   ; 40 uA at tt; 49 uA at fast, with Vsd 0.15 V against Vdsat 0.18 V, in triode
xmc2 cmr cmref ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4 as={40u*0.3u} ad={40u*0.3u} ps={2*(40u+0.3u)} pd={2*(40u+0.3u)}
xmd1 cmc cmc vss vss sg13_lv_nmos w=3.5u l=2u as={3.5u*0.3u} ad={3.5u*0.3u} ps={2*(3.5u+0.3u)} pd={2*(3.5u+0.3u)}   ; the loads' size at 40 uA, cmc at 0.59 V at tt
xmd2 cmr cmr vss vss sg13_lv_nmos w=3.5u l=2u as={3.5u*0.3u} ad={3.5u*0.3u} ps={2*(3.5u+0.3u)} pd={2*(3.5u+0.3u)}

* ERROR DIVIDER
* xra ties the sense gate to the reference gate, so the pair sees a third of the outputs' common-mode
* error. The loop then crosses over at 38 MHz at fast rather than 64, below the pole that the loads'
* long gates put at cmc, and the loads keep their gate area for offset. It carries no current at
* balance, but the pair's own imbalance now reaches the outputs three times over: their common mode
* sits 4.4 mV above vcm at tt, 6.9 mV at slow and 0.7 mV below it at fast.
xra cms cmref vss rsil w=0.5u l=364u   ; 5.1 kOhm, the two sense resistors in parallel
.ends hustune_ota_cmfb
