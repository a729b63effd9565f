.subckt rot_vm ip in qp qn outp outn isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0 vbl vbn iref_i iref_q vdd vddd vss
* I PATH
xcelli ip in outp outn ti4 ti3 ti2 ti1 ti0 bi4 bi3 bi2 bi1 bi0 sip sin vcas vdd vss rot_cell
xdaci im4 im3 im2 im1 im0 vddd vss vss vss ti4 ti3 ti2 ti1 ti0 bi4 bi3 bi2 bi1 bi0 iref_i vddd vss rot_dac
xsigni isgn sip sin vdd vddd vss vbn rot_sign

* Q PATH
xcellq qp qn outp outn tq4 tq3 tq2 tq1 tq0 bq4 bq3 bq2 bq1 bq0 sqp sqn vcas vdd vss rot_cell
xdacq qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0 tq4 tq3 tq2 tq1 tq0 bq4 bq3 bq2 bq1 bq0 iref_q vddd vss rot_dac
xsignq qsgn sqp sqn vdd vddd vss vbn rot_sign

* CASCODE BASE
* One VBE plus 0.39 V leaves about 0.3 V across the DAC under the tail cascodes (0.25 V slow and hot).
xrc1 vdd vcas vss rppd w=0.5u l=17.55u   ; each cell's bleed base shift adds about 22 uA
xqc vcas vcas nc vss npn13G2 Nx=2
xrc2 nc vss vss rppd w=0.5u l=3.62u
xcc vcas vss cap_cmim w=20u l=20u

* PAIR BASE BIAS
* Replica at the pair current density, so the tail nodes stay near 0.55 V over temperature.
xrb1 vdd vbl vss rppd w=0.5u l=6.34u
xqb vbl vbl nb vss npn13G2 Nx=1
xrb2 nb vss vss rppd w=0.5u l=3.28u
xcb vbl vss cap_cmim w=20u l=20u
.ends
