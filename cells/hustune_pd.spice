.subckt hustune_pd a b up dn ibias vdd vss

* INPUT INVERTERS
Xinan ab a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives the chain and the reset NOR
Xinap ab a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the chain and the reset NOR
Xinbn bb b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives the chain and the reset NOR
Xinbp bb b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the chain and the reset NOR

* RESET PATH
* rst is a and b, made as a NOR of the inverted inputs and delayed by a loaded inverter. The
* delay stands in for the gate stages that the clock path has beyond its starved stage (the
* flip-flop's clock buffers and slave, and the capture's minimum pulse). Its drive is of
* minimum length like theirs, so that their corner dependence cancels in D; a long-channel
* stage tried first tracked mobility instead and left D 0.2 ns high at slow and -20 C.
* rstb clears the masters.
Xrstgna rst0 ab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NOR pull-downs
Xrstgnb rst0 bb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NOR pull-downs
Xrstgpa rstg_x ab vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; wide for the two-high PMOS stack
Xrstgpb rst0 bb rstg_x vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; wide for the two-high PMOS stack
Xrstd1n rstd rst0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; delay stage, bb to rst 0.42 ns at tt
Xrstd1p rstd rst0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; delay stage, bb to rst 0.42 ns at tt
Xrstdca vss rstd vss vss sg13_lv_nmos w=1u l=1.8u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; gate load of the delay stage, one a side in the layout
Xrstdcb vss rstd vss vss sg13_lv_nmos w=1u l=1.8u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; gate load of the delay stage, one a side in the layout
Xrstd2n rst rstd vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives rst across the cell
Xrstd2p rst rstd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives rst across the cell
Xrstinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.15p ad=0.15p ps=2.2u pd=2.2u ; drives both master NANDs
Xrstinvp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 as=0.3p ad=0.3p ps=3.2u pd=3.2u ; drives both master NANDs

* STARVING BIAS
* The bias block sinks a copy of the reference current at ibias, so both starved stages
* carry 10 uA from this diode.
Xbiasd ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; L of 2 um for the copies' match

* CLOCK PATH A
* The source charges da at 10 uA once a rises, and the sense inverter flips about half-way
* up, so D follows C vdd / I rather than gate delay. While a is low the clear device sinks the source's current, which keeps the
* source's gate free of switching steps.
Xsrca da ibias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 10 uA, the diode's size
Xclra da ab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds da at 15 mV against the source
Xcapa vdd da vdd vdd sg13_lv_pmos w=0.8u l=0.6u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 6.0 fF inverted over the ramp, about half of da's
Xsnsan sa da vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; sense inverter
Xsnsap sa da vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; sense inverter
Xrsan ca sa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; restores the clock's sense
Xrsap ca sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; restores the clock's sense

* FLIP-FLOP A, D TIED HIGH, RESET DOMINANT
Xckban ckba ca vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; local clock inverters
Xckbap ckba ca vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; local clock inverters
Xckan cka ckba vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; local clock inverters
Xckap cka ckba vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; local clock inverters
Xtgdan vdd ckba maa vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; master input switch, D at vdd
Xtgdap vdd cka maa vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master input switch, D at vdd
Xnmana mba maa nma_x vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xnmanb nma_x rstb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xnmapa mba maa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xnmapb mba rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xmfban mfa mba vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xmfbap mfa mba vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xtgman mfa cka maa vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; master feedback switch
Xtgmap mfa ckba maa vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master feedback switch
Xtgsan mba cka saa vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave input switch
Xtgsap mba ckba saa vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; slave input switch
Xnsana qa saa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave NOR pull-downs, rst clears Q
Xnsanb qa rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave NOR pull-downs, rst clears Q
Xnsapa nsa_x saa vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; wide for the two-high PMOS stack
Xnsapb qa rst nsa_x vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; wide for the two-high PMOS stack
Xsfban sfa qa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xsfbap sfa qa vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xtgfan sfa ckba saa vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave feedback switch
Xtgfap sfa cka saa vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; slave feedback switch

* CLOCK PATH B, THE SAME STAGES
Xsrcb db ibias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 10 uA, the diode's size
Xclrb db bb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds db at 15 mV against the source
Xcapb vdd db vdd vdd sg13_lv_pmos w=0.8u l=0.6u as=0.24p ad=0.24p ps=2.2u pd=2.2u ; 6.0 fF inverted over the ramp, about half of db's
Xsnsbn sb db vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; sense inverter
Xsnsbp sb db vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; sense inverter
Xrsbn cb sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; restores the clock's sense
Xrsbp cb sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; restores the clock's sense

* FLIP-FLOP B
Xckbbn ckbb cb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; local clock inverters
Xckbbp ckbb cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; local clock inverters
Xckbn ckb ckbb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; local clock inverters
Xckbp ckb ckbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; local clock inverters
Xtgdbn vdd ckbb mab vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; master input switch, D at vdd
Xtgdbp vdd ckb mab vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master input switch, D at vdd
Xnmbna mbb mab nmb_x vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xnmbnb nmb_x rstb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xnmbpa mbb mab vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xnmbpb mbb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master NAND, rstb clears it
Xmfbbn mfb mbb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xmfbbp mfb mbb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xtgmbn mfb ckb mab vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; master feedback switch
Xtgmbp mfb ckbb mab vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; master feedback switch
Xtgsbn mbb ckb sab vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave input switch
Xtgsbp mbb ckbb sab vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; slave input switch
Xnsbna qb sab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave NOR pull-downs, rst clears Q
Xnsbnb qb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave NOR pull-downs, rst clears Q
Xnsbpa nsb_x sab vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; wide for the two-high PMOS stack
Xnsbpb qb rst nsb_x vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u ; wide for the two-high PMOS stack
Xsfbbn sfb qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xsfbbp sfb qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keeper
Xtgfbn sfb ckbb sab vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; slave feedback switch
Xtgfbp sfb ckb sab vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; slave feedback switch

* OUTPUT BUFFERS
Xobuan upb qa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; first buffer
Xobuap upb qa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; first buffer
Xobua2n up upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the controller input
Xobua2p up upb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives the controller input
Xobubn dnb qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; first buffer
Xobubp dnb qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; first buffer
Xobub2n dn dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the controller input
Xobub2p dn dnb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives the controller input
.ends hustune_pd
