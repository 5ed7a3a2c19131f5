.subckt hustune_mux tone ref sel tonep tonen refp refn vcm vdd vss

* INPUT INVERTERS
xisn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.3u} ad={0.5u*0.3u} ps={2*(0.5u+0.3u)} pd={2*(0.5u+0.3u)}   ; light load on the controller
xisp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}   ; twice n for equal edges
xjsn selt selb vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}   ; drives both tone gates
xjsp selt selb vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xitn toneb tone vss vss sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.3u} ad={0.5u*0.3u} ps={2*(0.5u+0.3u)} pd={2*(0.5u+0.3u)}   ; light load on the controller
xitp toneb tone vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xjtn tonet toneb vss vss sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.3u} ad={0.5u*0.3u} ps={2*(0.5u+0.3u)} pd={2*(0.5u+0.3u)}   ; same as the first, so both phases load alike
xjtp tonet toneb vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xirn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.3u} ad={0.5u*0.3u} ps={2*(0.5u+0.3u)} pd={2*(0.5u+0.3u)}   ; same chain as the tone, so the paths match
xirp refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xjrn reft refb vss vss sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.3u} ad={0.5u*0.3u} ps={2*(0.5u+0.3u)} pd={2*(0.5u+0.3u)}
xjrp reft refb vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}

* TONE GATES
* Both drivers idle low while sel is low. The p side takes tone through one inverter more than
* the n side, and the reference path repeats that skew so that it cancels.
xgpa gp tonet vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}   ; drives the 14 um driver in about 30 ps
xgpb gp selt vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xgpc gp tonet gpm vss sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}   ; stacked pair, twice the inverter width
xgpd gpm selt vss vss sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xgna gn toneb vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}   ; mirror of the p side
xgnb gn selt vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xgnc gn toneb gnm vss sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xgnd gnm selt vss vss sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}

* TONE DRIVERS
xdpn dp gp vss vss sg13_lv_nmos w=4u l=0.13u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}   ; about 200 ohm, 3 % of the 6.65 kOhm leg
xdpp dp gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as={10u*0.3u} ad={10u*0.3u} ps={2*(10u+0.3u)} pd={2*(10u+0.3u)}   ; on-resistance near the n side
xdnn dn gn vss vss sg13_lv_nmos w=4u l=0.13u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xdnp dn gn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as={10u*0.3u} ad={10u*0.3u} ps={2*(10u+0.3u)} pd={2*(10u+0.3u)}

* TONE ATTENUATORS
* The leg to vss centres the 0.75 vdd swing on 0.45 V at 1.2 V, so no current flows from vcm.
* Each leg is two equal strands in parallel. The Thevenin source of 0.9 V or 0 V behind
* 10.25 kOhm puts 44 uA into a 0.45 V virtual ground, twice the current of one strand, while
* the delay of each strand's own capacitance stays that of the reference divider's match.
xrtp1a dp tpx vss rsil w=0.5u l=967.69u   ; 13.3 kOhm a strand
xrtp1b dp tpx vss rsil w=0.5u l=967.69u
xrtp4a tpx vss vss rsil w=0.5u l=2912.97u   ; 40 kOhm, three times the upper leg
xrtp4b tpx vss vss rsil w=0.5u l=2912.97u
xrtp3a tpx tonep vss rsil w=0.5u l=763.69u   ; 10.5 kOhm, brings a strand's source to 20.5 kOhm
xrtp3b tpx tonep vss rsil w=0.5u l=763.69u
xrtn1a dn tnx vss rsil w=0.5u l=967.69u
xrtn1b dn tnx vss rsil w=0.5u l=967.69u
xrtn4a tnx vss vss rsil w=0.5u l=2912.97u
xrtn4b tnx vss vss rsil w=0.5u l=2912.97u
xrtn3a tnx tonen vss rsil w=0.5u l=763.69u
xrtn3b tnx tonen vss rsil w=0.5u l=763.69u

* REFERENCE GATES
* Built as the tone gates with the enable tied high, so both paths have the same delay.
* The controller holds ref low while sel is low, which leaves the comparator a defined input.
xhpa hp reft vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}   ; half the tone gate for a driver of half the size
xhpb hp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}   ; always off, keeps the load of the tone gate
xhpc hp reft hpm vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xhpd hpm vdd vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xhna hn refb vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xhnb hn vdd vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xhnc hn refb hnm vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xhnd hnm vdd vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}

* REFERENCE DRIVERS
xepn ep hp vss vss sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}   ; about 400 ohm, 2 % of the 19.8 kOhm leg
xepp ep hp vdd vdd sg13_lv_pmos w=5u l=0.13u as={5u*0.3u} ad={5u*0.3u} ps={2*(5u+0.3u)} pd={2*(5u+0.3u)}
xenn en hn vss vss sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xenp en hn vdd vdd sg13_lv_pmos w=5u l=0.13u as={5u*0.3u} ad={5u*0.3u} ps={2*(5u+0.3u)} pd={2*(5u+0.3u)}

* REFERENCE DIVIDERS
* 1/6 of the driver swing around vcm gives 200 mV peak differential, and the small leg to
* vss takes out the 0.15 V by which vdd/2 exceeds vcm. The 3.3 kOhm source and the comparator's
* input make edges of about 2.5 ns, sized so that the reference reaches the comparator as late as
* the tone current reaches the filter through its long resistors.
xrrp1 ep refp vss rsil w=0.5u l=1441.26u   ; 19.8 kOhm
xrrp2 refp vcm vss rsil w=0.5u l=308.33u   ; 4.25 kOhm
xrrp4 refp vss vss rsil w=0.5u l=4326.40u   ; 59.4 kOhm
xrrn1 en refn vss rsil w=0.5u l=1441.26u
xrrn2 refn vcm vss rsil w=0.5u l=308.33u
xrrn4 refn vss vss rsil w=0.5u l=4326.40u

* WIRE LOADS
* estimated routing of the driver outputs to their resistors
cwdp dp vss 3f
cwdn dn vss 3f
cwep ep vss 3f
cwen en vss 3f
.ends
