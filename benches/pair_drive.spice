* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibiassine ibias_sine vss 10u
ibiasref ibias_ref vss 10u
ibiaspd ibias_pd vss 10u
vpol pol_source vss 0
rpol pol_source pol 1k

* FILTER OUTPUT
* 10 MHz, peak differential amp, rising crossing at 15 ns, from 0.81 of its negative peak at
* the start, where the operating point is taken
vsinep sinep_source vss sin(0.45 {amp/2} 10meg 0 0 306)
vsinen sinen_source vss sin(0.45 {-amp/2} 10meg 0 0 306)
rsinep sinep_source sinep 100 ; OTA output resistance estimate
rsinen sinen_source sinen 100
csinep sinep vss 0.5p ; column ADC
csinen sinen vss 0.5p

* REFERENCE
* The controller's ref pin drives the mux's own drivers and divider. A deck moves its edges by
* alter. The tone path is idle with sel low.
vcm vcm vss 0.45
vref ref_source vss pulse(0 {vdd} 10n 100p 100p 50n 200n)
rref ref_source ref 200 ; controller output driver
vsel sel vss 0
vtone tone vss 0
xmux tone ref sel tonep tonen refp refn vcm vdd vss hustune_mux
vtonep tonep vss 0.45 ; the filter's virtual ground
vtonen tonen vss 0.45

* COMPARATORS AND DETECTOR
xcompsine sinep sinen pol a ibias_sine vdd vss hustune_comp
xcompref refp refn pol b ibias_ref vdd vss hustune_comp
xdetector a b up dn ibias_pd vdd vss hustune_pd
ca a vss 3f ; wire estimate
cb b vss 3f ; wire estimate

* CAPTURE
.include $ROOT/benches/capture_load.spice
varm arm_source vss pwl(0 0 1n 0 1.1n {vdd})
rarm arm_source arm 200 ; controller output driver
