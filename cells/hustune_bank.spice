.subckt hustune_bank top vg b0 b1 b2 b3 b4 vdd vss

* FIXED PART
xrf top lf vss rsil w=4u l=261.88u   ; 460 ohm lead, nulled at tt
xcf lf vg cap_cmim w=38.50u l=38.50u

* BIT 0
xi0n b0b b0 vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xi0p b0b b0 vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xj0n b0t b0b vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xj0p b0t b0b vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
* The lead resistor plus the switch gives every unit the same RC as the fixed part.
xr0 top l0 vss rsil w=0.5u l=1089.20u
xc0 l0 s0 cap_cmim w=6.38u l=6.38u
xs0n s0 b0t vg vss sg13_lv_nmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}   ; width scales with the unit
xs0p s0 b0b vg vdd sg13_lv_pmos w=2u l=0.5u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
cw0 s0 vss 1f   ; wire load (estimated)

* BIT 1
xi1n b1b b1 vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xi1p b1b b1 vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xj1n b1t b1b vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xj1p b1t b1b vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xr1 top l1 vss rsil w=0.5u l=543.76u
xc1 l1 s1 cap_cmim w=9.03u l=9.03u
xs1n s1 b1t vg vss sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}   ; width scales with the unit
xs1p s1 b1b vg vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
cw1 s1 vss 1f   ; wire load (estimated)

* BIT 2
xi2n b2b b2 vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xi2p b2b b2 vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xj2n b2t b2b vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xj2p b2t b2b vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xr2 top l2 vss rsil w=0.5u l=271.04u
xc2 l2 s2 cap_cmim w=12.78u l=12.78u
xs2n s2 b2t vg vss sg13_lv_nmos w=16u l=0.5u as={16u*0.3u} ad={16u*0.3u} ps={2*(16u+0.3u)} pd={2*(16u+0.3u)}   ; width scales with the unit
xs2p s2 b2b vg vdd sg13_lv_pmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}
cw2 s2 vss 1f   ; wire load (estimated)

* BIT 3
xi3n b3b b3 vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xi3p b3b b3 vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xj3n b3t b3b vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xj3p b3t b3b vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xr3 top l3 vss rsil w=0.5u l=134.68u
xc3 l3 s3 cap_cmim w=18.09u l=18.09u
xs3n s3 b3t vg vss sg13_lv_nmos w=32u l=0.5u as={32u*0.3u} ad={32u*0.3u} ps={2*(32u+0.3u)} pd={2*(32u+0.3u)}   ; width scales with the unit
xs3p s3 b3b vg vdd sg13_lv_pmos w=16u l=0.5u as={16u*0.3u} ad={16u*0.3u} ps={2*(16u+0.3u)} pd={2*(16u+0.3u)}
cw3 s3 vss 1f   ; wire load (estimated)

* BIT 4
xi4n b4b b4 vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xi4p b4b b4 vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xj4n b4t b4b vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xj4p b4t b4b vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xr4 top l4 vss rsil w=1u l=133.36u
xc4 l4 s4 cap_cmim w=25.60u l=25.60u
xs4n s4 b4t vg vss sg13_lv_nmos w=64u l=0.5u as={64u*0.3u} ad={64u*0.3u} ps={2*(64u+0.3u)} pd={2*(64u+0.3u)}   ; width scales with the unit
xs4p s4 b4b vg vdd sg13_lv_pmos w=32u l=0.5u as={32u*0.3u} ad={32u*0.3u} ps={2*(32u+0.3u)} pd={2*(32u+0.3u)}
cw4 s4 vss 1f   ; wire load (estimated)
.ends hustune_bank
