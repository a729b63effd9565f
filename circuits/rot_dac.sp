.subckt rot_dac m4 m3 m2 m1 m0 t3 t2 t1 t0 tail4 tail3 tail2 tail1 tail0 bleed4 bleed3 bleed2 bleed1 bleed0 iref vddd vss
* TRIM
* The unit current follows (65 + c)/(30 - c) for trim code c. Behind the degeneration that
* gives even 0.2 dB gain steps, which a linear current trim would not. Segments are whole
* fingers (8 um input, 2 um output) so the ratios hold despite narrow-width effects.
xmd iref iref vss vss sg13_lv_nmos w=120u l=1u ng=15
xmd0 nd0 iref vss vss sg13_lv_nmos w=8u l=1u ng=1
xmd1 nd1 iref vss vss sg13_lv_nmos w=16u l=1u ng=2
xmd2 nd2 iref vss vss sg13_lv_nmos w=32u l=1u ng=4
xmd3 nd3 iref vss vss sg13_lv_nmos w=64u l=1u ng=8
xsd0 iref t0b nd0 vss sg13_lv_nmos w=2u l=0.13u
xsd1 iref t1b nd1 vss sg13_lv_nmos w=2u l=0.13u
xsd2 iref t2b nd2 vss sg13_lv_nmos w=4u l=0.13u
xsd3 iref t3b nd3 vss sg13_lv_nmos w=8u l=0.13u

xmn pg iref vss vss sg13_lv_nmos w=130u l=1u ng=65
xmn0 nn0 iref vss vss sg13_lv_nmos w=2u l=1u ng=1
xmn1 nn1 iref vss vss sg13_lv_nmos w=4u l=1u ng=2
xmn2 nn2 iref vss vss sg13_lv_nmos w=8u l=1u ng=4
xmn3 nn3 iref vss vss sg13_lv_nmos w=16u l=1u ng=8
xsn0 pg t0 nn0 vss sg13_lv_nmos w=1u l=0.13u
xsn1 pg t1 nn1 vss sg13_lv_nmos w=1u l=0.13u
xsn2 pg t2 nn2 vss sg13_lv_nmos w=2u l=0.13u
xsn3 pg t3 nn3 vss sg13_lv_nmos w=2u l=0.13u

* MASTER MIRROR
xmp1 pg pg vddd vddd sg13_lv_pmos w=24u l=1u ng=4
xmp2 bg pg vddd vddd sg13_lv_pmos w=96u l=1u ng=16 ; four times xmp1, to speed up bg
xmm bg bg vss vss sg13_lv_nmos w=61.6u l=1u ng=4 ; about 330 uA in, 160 uA units out

* UNIT SOURCES
* 32 um per unit keeps them saturated with the 0.25 V left under the cascodes.
xs4 ns4 bg vss vss sg13_lv_nmos w=512u l=1u ng=16
xs3 ns3 bg vss vss sg13_lv_nmos w=256u l=1u ng=8
xs2 ns2 bg vss vss sg13_lv_nmos w=128u l=1u ng=4
xs1 ns1 bg vss vss sg13_lv_nmos w=64u l=1u ng=2
xs0 ns0 bg vss vss sg13_lv_nmos w=32u l=1u ng=1

* STEERING
xst4 tail4 m4p ns4 vss sg13_lv_nmos w=96u l=0.13u ng=8
xsb4 bleed4 m4n ns4 vss sg13_lv_nmos w=96u l=0.13u ng=8
xst3 tail3 m3p ns3 vss sg13_lv_nmos w=48u l=0.13u ng=4
xsb3 bleed3 m3n ns3 vss sg13_lv_nmos w=48u l=0.13u ng=4
xst2 tail2 m2p ns2 vss sg13_lv_nmos w=24u l=0.13u ng=2
xsb2 bleed2 m2n ns2 vss sg13_lv_nmos w=24u l=0.13u ng=2
xst1 tail1 m1p ns1 vss sg13_lv_nmos w=12u l=0.13u
xsb1 bleed1 m1n ns1 vss sg13_lv_nmos w=12u l=0.13u
xst0 tail0 m0p ns0 vss sg13_lv_nmos w=6u l=0.13u
xsb0 bleed0 m0n ns0 vss sg13_lv_nmos w=6u l=0.13u

* KEEP-ALIVE
* About 2.5 uA on every output, so no pair or cascode of the cell sits at zero current, where the
* HBT's self-heating stalls the operating point.
xk4t tail4 bg vss vss sg13_lv_nmos w=1u l=2u
xk4b bleed4 bg vss vss sg13_lv_nmos w=1u l=2u
xk3t tail3 bg vss vss sg13_lv_nmos w=1u l=2u
xk3b bleed3 bg vss vss sg13_lv_nmos w=1u l=2u
xk2t tail2 bg vss vss sg13_lv_nmos w=1u l=2u
xk2b bleed2 bg vss vss sg13_lv_nmos w=1u l=2u
xk1t tail1 bg vss vss sg13_lv_nmos w=1u l=2u
xk1b bleed1 bg vss vss sg13_lv_nmos w=1u l=2u
xk0t tail0 bg vss vss sg13_lv_nmos w=1u l=2u
xk0b bleed0 bg vss vss sg13_lv_nmos w=1u l=2u

* SWITCH DRIVERS
* The RC slows the controller's 20 ps edge, which otherwise kicks the first inverter's output past a
* rail through its Miller capacitance. The gate capacitors hold both switch gates inside the rails
* while the unit source node jumps at the break. In the drawn DAC every driver node carries 100 to
* 200 fF of shielded wiring, so a 1 um resistor is enough for the filter, and the drivers are two
* to four times the first cut's. Bits 4 and 3 have a first inverter as strong as the second,
* because its output also drives the wide bleed switch.
xrf4 m4 m4f vss rppd w=0.5u l=1u
xcf4 m4f vss cap_cmim w=3u l=3u
xi4a m4n m4f vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi4b m4n m4f vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xi4c m4p m4n vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi4d m4p m4n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgn4 m4n vss cap_cmim w=3.5u l=3.5u
xgp4 m4p vss cap_cmim w=3.5u l=3.5u
xrf3 m3 m3f vss rppd w=0.5u l=1u
xcf3 m3f vss cap_cmim w=3u l=3u
xi3a m3n m3f vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi3b m3n m3f vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xi3c m3p m3n vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi3d m3p m3n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgn3 m3n vss cap_cmim w=3.5u l=3.5u
xgp3 m3p vss cap_cmim w=3.5u l=3.5u
xrf2 m2 m2f vss rppd w=0.5u l=1u
xcf2 m2f vss cap_cmim w=3u l=3u
xi2a m2n m2f vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
xi2b m2n m2f vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xi2c m2p m2n vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi2d m2p m2n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgn2 m2n vss cap_cmim w=3.5u l=3.5u
xgp2 m2p vss cap_cmim w=3.5u l=3.5u
xrf1 m1 m1f vss rppd w=0.5u l=1u
xcf1 m1f vss cap_cmim w=3u l=3u
xi1a m1n m1f vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
xi1b m1n m1f vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xi1c m1p m1n vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi1d m1p m1n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgn1 m1n vss cap_cmim w=3.5u l=3.5u
xgp1 m1p vss cap_cmim w=3.5u l=3.5u
xrf0 m0 m0f vss rppd w=0.5u l=1u
xcf0 m0f vss cap_cmim w=3u l=3u
xi0a m0n m0f vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
xi0b m0n m0f vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xi0c m0p m0n vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xi0d m0p m0n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgn0 m0n vss cap_cmim w=3.5u l=3.5u
xgp0 m0p vss cap_cmim w=3.5u l=3.5u

xj3a t3b t3 vddd vddd sg13_lv_pmos w=1u l=0.13u
xj3b t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xj2a t2b t2 vddd vddd sg13_lv_pmos w=1u l=0.13u
xj2b t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xj1a t1b t1 vddd vddd sg13_lv_pmos w=1u l=0.13u
xj1b t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xj0a t0b t0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xj0b t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
