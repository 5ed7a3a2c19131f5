.subckt hustune_filter_bias ibias ib1 ib2 ib3 vdd vss

* BIAS DISTRIBUTION
* Both mirrors are cascoded, each with its cascode gate one resistor drop from the mirror gate,
* so that every output device sees its diode's Vds. Plain mirrors gave each OTA 11.6 uA.
xmfb ibs ibg vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xmfbc ibg ibias ibs vdd sg13_lv_pmos w=24u l=1u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xrfb ibg ibias vss rsil w=0.5u l=1000u
xmfm nms ibg vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xmfmc nbc ibias nms vdd sg13_lv_pmos w=24u l=1u ng=3 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xrfn nbc nbias vss rsil w=0.5u l=3000u   ; about 0.41 V, so that the weak-inversion sinks keep their Vds at fast
xmfnc nbias nbc nns vss sg13_lv_nmos w=4u l=1u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xmfn nns nbias vss vss sg13_lv_nmos w=40u l=1u ng=4 as={40u*0.3u} ad={40u*0.3u} ps={2*(40u+0.3u)} pd={2*(40u+0.3u)}   ; gm / Id of 25 /V at 10 uA
* Each OTA's sink is eight times as wide as xmfn over an rsil source resistor, so it carries the
* two gates' Vgs difference over that resistor, and the OTAs' weak-inversion gm follows 1 / R of
* rsil as the leads of the banks do.
xmf1c ib1 nbc n1s vss sg13_lv_nmos w=4u l=1u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xmf1 n1s nbias n1r vss sg13_lv_nmos w=320u l=1u ng=32 as={320u*0.3u} ad={320u*0.3u} ps={2*(320u+0.3u)} pd={2*(320u+0.3u)}
xrf1 n1r vss vss rsil w=1u l=940u   ; 6.5 kOhm; 10.2 uA to each OTA at tt, 9.1 at slow, 11.8 at fast
xmf2c ib2 nbc n2s vss sg13_lv_nmos w=4u l=1u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xmf2 n2s nbias n2r vss sg13_lv_nmos w=320u l=1u ng=32 as={320u*0.3u} ad={320u*0.3u} ps={2*(320u+0.3u)} pd={2*(320u+0.3u)}
xrf2 n2r vss vss rsil w=1u l=940u
xmf3c ib3 nbc n3s vss sg13_lv_nmos w=4u l=1u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xmf3 n3s nbias n3r vss sg13_lv_nmos w=320u l=1u ng=32 as={320u*0.3u} ad={320u*0.3u} ps={2*(320u+0.3u)} pd={2*(320u+0.3u)}
xrf3 n3r vss vss rsil w=1u l=940u
.ends hustune_filter_bias

.subckt hustune_filter inp inn tonep tonen sel outp outn b0 b1 b2 b3 b4 vcm ibias vdd vss

* BIAS DISTRIBUTION
* in a subcircuit of its own, which the stability bench also uses
xbias ibias ib1 ib2 ib3 vdd vss hustune_filter_bias

* INPUT SELECT
xisn selb sel vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xisp selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xitn selt selb vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xitp selt selb vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
* Every resistor of the filter is 712.6 um long, which sets where each corner's final code lies in
* the dead zone. At 714 um the slow corner's final lag was 0.72 ns against a D of 0.86 ns, nearer
* the edge than the model's lag error there, and the model stopped one code further. 712.6 um
* raises the cut-off 0.2 % and puts the final lag at 0.14 ns at tt, 0.64 ns at slow and -0.42 ns
* at fast (model bench, transistor runs, worse polarity).
xrip inp sip vss rsil w=1u l=712.6u
xrin inn sin vss rsil w=1u l=712.6u
* Wide signal switches keep their resistance near 2 % of the input resistor.
xsspn sip selb a1p vss sg13_lv_nmos w=48u l=0.5u ng=4 as={48u*0.3u} ad={48u*0.3u} ps={2*(48u+0.3u)} pd={2*(48u+0.3u)}
xsspp sip selt a1p vdd sg13_lv_pmos w=24u l=0.5u ng=2 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xssnn sin selb a1n vss sg13_lv_nmos w=48u l=0.5u ng=4 as={48u*0.3u} ad={48u*0.3u} ps={2*(48u+0.3u)} pd={2*(48u+0.3u)}
xssnp sin selt a1n vdd sg13_lv_pmos w=24u l=0.5u ng=2 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xstpn tonep selt a1p vss sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}   ; in series with the tone's 10.25 kOhm
xstpp tonep selb a1p vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xstnn tonen selt a1n vss sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}
xstnp tonen selb a1n vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}

* REAL POLE
xota1 a1p a1n o1p o1n vcm ib1 vdd vss hustune_ota drive=4
xrf1p o1n a1p vss rsil w=1u l=712.6u
xrf1n o1p a1n vss rsil w=1u l=712.6u
xbk1p o1n a1p b0 b1 b2 b3 b4 vdd vss hustune_bank
xbk1n o1p a1n b0 b1 b2 b3 b4 vdd vss hustune_bank

* LOSSY INTEGRATOR
xri2p o1p a2p vss rsil w=1u l=712.6u
xri2n o1n a2n vss rsil w=1u l=712.6u
* ota3 returns with crossed wires for negative feedback around the biquad.
xrb2p outn a2p vss rsil w=1u l=712.6u
xrb2n outp a2n vss rsil w=1u l=712.6u
xota2 a2p a2n o2p o2n vcm ib2 vdd vss hustune_ota drive=3
xrq2p o2n a2p vss rsil w=1u l=712.6u
xrq2n o2p a2n vss rsil w=1u l=712.6u
xbk2p o2n a2p b0 b1 b2 b3 b4 vdd vss hustune_bank
xbk2n o2p a2n b0 b1 b2 b3 b4 vdd vss hustune_bank

* INTEGRATOR
xri3p o2p a3p vss rsil w=1u l=712.6u
xri3n o2n a3n vss rsil w=1u l=712.6u
* ota3 drives the ADC, so its output stage is larger.
xota3 a3p a3n outp outn vcm ib3 vdd vss hustune_ota drive=5
xbk3p outn a3p b0 b1 b2 b3 b4 vdd vss hustune_bank
xbk3n outp a3n b0 b1 b2 b3 b4 vdd vss hustune_bank

* WIRE LOADS (estimated)
cwa1p a1p vss 5f
cwa1n a1n vss 5f
cwa2p a2p vss 5f
cwa2n a2n vss 5f
cwa3p a3p vss 5f
cwa3n a3n vss 5f
cwo1p o1p vss 5f
cwo1n o1n vss 5f
cwo2p o2p vss 5f
cwo2n o2n vss 5f
.ends hustune_filter
