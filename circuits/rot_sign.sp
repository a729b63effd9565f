.subckt rot_sign sgn sgnp sgnn vdd vddd vss vbn
* LOADS
* 0.05 V drop from the keep-alive and quad base current, 0.35 V with the switched current. A wider
* swing lowers both quad bases further while they cross at a sign change, and the quad VCE with them.
xrlp vdd sgnp vss rppd w=0.5u l=2.98u
xrln vdd sgnn vss rppd w=0.5u l=2.98u

* CASCODES
xqcp sgnp vcb ep vss npn13G2 Nx=1
xqcn sgnn vcb en vss npn13G2 Nx=1

* KEEP-ALIVE
xqkp ep vbn ekp vss npn13G2 Nx=1
xrkp ekp vss vss rppd w=0.5u l=23.1u       ; 25 uA
xqkn en vbn ekn vss npn13G2 Nx=1
xrkn ekn vss vss rppd w=0.5u l=23.1u

* CURRENT SWITCH
* Slow gate edges and 55 fF on each drain keep a drain below 1.17 V right after a sign change.
xmsp ep sgnd ns vss sg13_lv_nmos w=10u l=0.13u ng=2 ; source high enough for the sink
xmsn en sgnb ns vss sg13_lv_nmos w=10u l=0.13u ng=2
* The base resistor limits what the sink takes from vbn when a slow switch lets it saturate.
xrqs vbn bqs vss rppd w=0.5u l=19u
xqs ns bqs es vss npn13G2 Nx=2
xrs es vss vss rppd w=1u l=5.2u            ; 185 uA
xkep ep vss cap_cmim w=6u l=6u
xken en vss cap_cmim w=6u l=6u

* GATE DRIVERS
* The RC slows the controller's 20 ps edge, which otherwise kicks the first inverter's output past
* a rail through its Miller capacitance. The gate capacitors hold both gates within 30 mV of the
* rails while the common source node jumps at the break, and the drivers are sized to keep a sign
* change near 1.2 ns at slow_hot.
xrin sgn sgnf vss rppd w=0.5u l=4u
xcin sgnf vss cap_cmim w=3u l=3u
xia sgnb sgnf vddd vddd sg13_lv_pmos w=1u l=0.13u
xib sgnb sgnf vss vss sg13_lv_nmos w=0.6u l=0.13u
xic sgnd sgnb vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xid sgnd sgnb vss vss sg13_lv_nmos w=2u l=0.13u
xgb sgnb vss cap_cmim w=3.5u l=3.5u
xgd sgnd vss cap_cmim w=3.5u l=3.5u

* CASCODE BASE
* Two VBE plus an IR drop, so the NMOS drains sit one VBE plus 0.26 V up and fall when hot.
xrf vdd vcb vss rppd w=0.5u l=26.97u
xd1 vcb vcb d1 vss npn13G2 Nx=1
xd2 d1 d1 d2 vss npn13G2 Nx=1
xrd d2 vss vss rppd w=0.5u l=9.77u
* Without it the base follows a cascode's emitter down through Cbe when its switch turns on, and the
* collector, held up by the quad base capacitor, is left 1.62 V above the emitter at fast_cold.
xcb vcb vss cap_cmim w=15u l=15u
.ends
