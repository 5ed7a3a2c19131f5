.subckt hustune_pd a b up dn vdd vss

* INPUT INVERTERS
Xinan ab a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives the chain and the reset NOR
Xinap ab a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the chain and the reset NOR
Xinbn bb b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives the chain and the reset NOR
Xinbp bb b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the chain and the reset NOR

* RESET PATH
* rst is a and b, made as a NOR of the inverted inputs. rstb clears the masters.
Xrstgna rst ab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NOR pull-downs
Xrstgnb rst bb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NOR pull-downs
Xrstgpa rstg_x ab vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; wide for the two-high PMOS stack
Xrstgpb rst bb rstg_x vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; wide for the two-high PMOS stack
Xrstinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives both master NANDs
Xrstinvp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives both master NANDs

* CLOCK PATH A
* Three long-channel inverters set the clock-path delay. The dead zone is the
* clock path less the reset path, so only this chain length tunes it.
Xcha1n ca1 ab vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; L twice minimum for delay per stage
Xcha1p ca1 ab vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; L twice minimum for delay per stage
Xcha2n ca2 ca1 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; L twice minimum for delay per stage
Xcha2p ca2 ca1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; L twice minimum for delay per stage
Xcha3n ca3 ca2 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; L twice minimum for delay per stage
Xcha3p ca3 ca2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; L twice minimum for delay per stage

* FLIP-FLOP A, D TIED HIGH, RESET DOMINANT
Xckban ckba ca3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; local clock inverters
Xckbap ckba ca3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; local clock inverters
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

* CLOCK PATH B, THE SAME CHAIN
Xchb1n cb1 bb vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; L twice minimum for delay per stage
Xchb1p cb1 bb vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; L twice minimum for delay per stage
Xchb2n cb2 cb1 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; L twice minimum for delay per stage
Xchb2p cb2 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; L twice minimum for delay per stage
Xchb3n cb3 cb2 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; L twice minimum for delay per stage
Xchb3p cb3 cb2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; L twice minimum for delay per stage

* FLIP-FLOP B
Xckbbn ckbb cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; local clock inverters
Xckbbp ckbb cb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; local clock inverters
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
