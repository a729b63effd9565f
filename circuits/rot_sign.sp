.subckt rot_sign sgn sgnp sgnn vdd vddd vss vbn
* LOADS
* 0.05 V drop from the keep-alive and quad base current, 0.45 V with the switched current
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
* Gates are driven through weak inverters and the drains carry 55 fF, so the gate edge
* cannot kick a drain above 1.17 V right after a sign change.
xmsp ep sgnd ns vss sg13_lv_nmos w=10u l=0.13u ng=2 ; source high enough for the sink
xmsn en sgnb ns vss sg13_lv_nmos w=10u l=0.13u ng=2
* The base resistor limits what the sink takes from vbn when a slow switch lets it saturate.
xrqs vbn bqs vss rppd w=0.5u l=19u
xqs ns bqs es vss npn13G2 Nx=2
xrs es vss vss rppd w=1u l=3.91u           ; 245 uA
xkep ep vss cap_cmim w=6u l=6u
xken en vss cap_cmim w=6u l=6u

xia sgnb sgn vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xib sgnb sgn vss vss sg13_lv_nmos w=0.3u l=0.13u
xic sgnd sgnb vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xid sgnd sgnb vss vss sg13_lv_nmos w=0.3u l=0.13u

* CASCODE BASE
* Two VBE plus an IR drop, so the NMOS drains sit one VBE plus 0.26 V up and fall when hot.
xrf vdd vcb vss rppd w=0.5u l=26.97u
xd1 vcb vcb d1 vss npn13G2 Nx=1
xd2 d1 d1 d2 vss npn13G2 Nx=1
xrd d2 vss vss rppd w=0.5u l=9.77u
.ends
