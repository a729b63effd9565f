.subckt rot_cmp vdet vref sample strobe chk rchk det_en cmp vdd vddd vss
* INPUT FILTERS
* The RC slows the controller's 20 ps edges, which otherwise kick the inverters' outputs past a rail.
xrfs sample smpf vss rppd w=0.5u l=4u
xcfs smpf vss cap_cmim w=3u l=3u
xrfe det_en den vss rppd w=0.5u l=16u
xcfe den vss cap_cmim w=3u l=3u
xrfr rchk rchkf vss rppd w=0.5u l=16u
xcfr rchkf vss cap_cmim w=3u l=3u

* CONTROL INVERTERS
xmi2n smp_b smpf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p smp_b smpf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi3n chk_b chk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi3p chk_b chk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi4n en_b den vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi4p en_b den vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi5n rchk_b rchkf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi5p rchk_b rchkf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
* Loads on the lightly loaded outputs, which their inputs otherwise kicked 30 to 50 mV past a rail at fast_cold.
xcen en_b vss cap_cmim w=3u l=3u
xcrb rchk_b vss cap_cmim w=3u l=3u

* KICK DELAY
* The offset kick must land after the hold switches are off, so sample is delayed by three more stages.
xmd1n sd1 smp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd1p sd1 smp_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmd2n sd2 sd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd2p sd2 sd1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmd3n sd3 sd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd3p sd3 sd2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
* Without these loads the fast sd2 edge kicked sd3 84 mV above vddd at fast_cold.
xcd2 sd2 vss cap_cmim w=3u l=3u
xcd3 sd3 vss cap_cmim w=4u l=4u

* KICK GATE
* kick = chk and not sample, with sd3 = sample delayed
xmk1n kick sd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmk2n kick chk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcks kick vss cap_cmim w=5u l=5u                   ; holds kick at vss while the plates jump
xmk1p nk sd3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmk2p kick chk_b nk vddd sg13_lv_pmos w=1u l=0.13u ng=1

* RANGE KICK GATE
* kick2 = rchk and not sample, with sd3 = sample delayed
xmk3n kick2 sd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmk4n kick2 rchk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcks2 kick2 vss cap_cmim w=5u l=5u
xmk3p nk2 sd3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmk4p kick2 rchk_b nk2 vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmk6n kick2_b kick2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmk6p kick2_b kick2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xcks3 kick2_b vss cap_cmim w=5u l=5u

* SAMPLING BIAS
* Fed from vddd so that nothing on the hold side can rise above vddd when the block is off.
xrs vddd vbc vss rppd w=0.5u l=30u
xqc vbc vbc ec vss npn13G2 Nx=1
xrc ec ecs vss rppd w=0.5u l=14u
xmc ecs den vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcbc vbc vss cap_cmim w=8u l=8u                   ; 3 ns with xrs, so the bias has settled by the first zero hold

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
xmeq h smp_b r vddd sg13_lv_pmos w=2u l=0.13u ng=1   ; wide, so base current after the check drops little across it
xmeqn h sd1 r vss sg13_lv_nmos w=1u l=0.13u ng=1
* Clamps hold both plates at vss while the block is off, so they never float.
xmoh h en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmor r en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xckh kick h cap_cmim w=1.6u l=1.6u               ; signal-check threshold, about 28 mV at the plates
xckr vss r cap_cmim w=1.6u l=1.6u                  ; matches the kick load on h
* The range step kicks both plates, h up and r down (about 70 mV in all), so the threshold puts half
* the capacitance on each plate, where it divides the held signal.
xckh2 kick2 h cap_cmim w=1.75u l=1.75u
xckr2 kick2_b r cap_cmim w=1.75u l=1.75u

* PREAMPLIFIER
* The tail copies the vbc diode at four times its current.
xqp1 pa h ep vss npn13G2 Nx=1
xqp2 pb r ep vss npn13G2 Nx=1
xrt ep ets vss rppd w=1u l=7u
xmt2 ets den vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xrl1 vddd pa vss rppd w=0.5u l=90u
xrl2 vddd pb vss rppd w=0.5u l=90u

* OFFSET STORE
* While the plates are shorted in the zero hold, each PMOS is diode-connected in weak inversion and
* carries most of its side's current. Its gate keeps that current afterwards, which cancels the pair's
* offset and the plates' switch charge.
xmza pa za vddd vddd sg13_lv_pmos w=24u l=0.5u ng=4
xmzb pb zb vddd vddd sg13_lv_pmos w=24u l=0.5u ng=4
xmsa za az_b pa vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmsb zb az_b pb vddd sg13_lv_pmos w=2u l=0.13u ng=1
xcza za vddd cap_cmim w=4u l=4u
xczb zb vddd cap_cmim w=4u l=4u
xmoa za den vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; store PMOS off while the block is off
xmob zb den vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1

* COLLECTOR EQUALISER
* Shorts pa and pb in the short holds only (sample high, store ramp still low). The check leaves the
* collectors hundreds of mV apart, and their slow recovery through the loads otherwise coupled about
* 1.5 mV onto the floating plates through the pair's base-collector capacitance after the hold.
* Both outer switches open on the same edge, so their charge lands on pa and pb alike.
xmqa pa smp_b mqa vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmqm mqa slow mqb vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmqb pb smp_b mqb vddd sg13_lv_pmos w=2u l=0.13u ng=1

* STORE GATE
* The store closes only after sample has been high for 3.5 to 5.4 ns, which only the zero hold lasts.
* The 2 ns holds after the check would otherwise store the preamplifier's recovery from saturation.
* It opens 0.15 to 0.28 ns after the plates, so it also cancels their switch charge, and the ramp is
* then discharged at once, so the short holds always start it from zero.
xrsl smpf slow vss rppd w=0.5u l=80u
xcsl slow vss cap_cmim w=9u l=9u
xrlt smp_b late vss rppd w=0.5u l=4u
xclt late vss cap_cmim w=3u l=3u
xmsl slow late vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmzn az_b slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmzp az_b slow vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1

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
* Inverters keep the set-reset latch's state off oa and ob, whose unequal load otherwise
* gave the next decision about 2 mV of hysteresis.
* sa high sets, sb high resets, both low during reset holds
xmban sa oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbap sa oa vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmbbn sb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbbp sb ob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xms1n qb sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms1p ns1 sa vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xms2p qb q ns1 vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmr1n q sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr1p nr1 sb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmr2p q qb nr1 vddd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT BUFFER
xmo1n cmp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmo1p cmp qb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
.ends rot_cmp
