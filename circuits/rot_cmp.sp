.subckt rot_cmp vdet vref sample strobe chk det_en cmp vdd vddd vss
* CONTROL INVERTERS
xmi2n smp_b sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p smp_b sample vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi3n chk_b chk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi3p chk_b chk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi4n en_b det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi4p en_b det_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* KICK DELAY
* The offset kick must land after the hold switches are off, so sample is delayed by three more stages.
xmd1n sd1 smp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd1p sd1 smp_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmd2n sd2 sd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd2p sd2 sd1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmd3n sd3 sd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd3p sd3 sd2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* KICK GATE
* kick = chk and not sample, with sd3 = sample delayed
xmk1n kick sd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmk2n kick chk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmk1p kick sd3 nk vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmk2p nk chk_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* SAMPLING BIAS
* Fed from vddd so that nothing on the hold side can rise above vddd when the block is off.
xrs vddd vbc vss rppd w=0.5u l=30u
xqc vbc vbc ec vss npn13G2 Nx=1
xrc ec ecs vss rppd w=0.5u l=14u
xmc ecs det_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcbc vbc vss cap_cmim w=16u l=16u

* HOLD
* Both plates sample together and are shorted while sampling, so switch charge and
* a slow vbc land as common mode.
xch vdet h cap_cmim w=8u l=8u
xcr vref r cap_cmim w=8u l=8u
* Gates pass vbc from 0.75 V to 1.15 V across corners.
xmsh h smp_b vbc vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmsr r smp_b vbc vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmnh h sd1 vbc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnr r sd1 vbc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmeq h smp_b r vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmeqn h sd1 r vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Clamps hold both plates at vss while the block is off, so they never float.
xmoh h en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmor r en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xckh kick h cap_cmim w=1.8u l=1.8u               ; about 55 mV offset against the live side
xckr vss r cap_cmim w=1.8u l=1.8u                  ; matches the kick load on h

* PREAMPLIFIER
* The tail copies the vbc diode at twice its current.
xqp1 pa h ep vss npn13G2 Nx=1
xqp2 pb r ep vss npn13G2 Nx=1
xrt ep ets vss rppd w=1u l=14u
xmt2 ets det_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xrl1 vddd pa vss rppd w=0.5u l=35u
xrl2 vddd pb vss rppd w=0.5u l=35u

* LATCH
xmt tl strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmia da pa tl vss sg13_lv_nmos w=4u l=0.5u ng=2
xmib db pb tl vss sg13_lv_nmos w=4u l=0.5u ng=2
xmna oa ob da vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnb ob oa db vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpa oa ob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmpb ob oa vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmra oa strobe vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrb ob strobe vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrc da strobe vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrd db strobe vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT LATCH
* oa low sets, ob low resets, both high during reset holds
xms1n q oa ns1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xms2n ns1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xms1p q oa vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xms2p q qb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmr1n qb ob nr1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr2n nr1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1p qb ob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmr2p qb q vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT BUFFER
xmo1n cmp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmo1p cmp qb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
.ends rot_cmp
