.subckt rot_vm ip in qp qn outp outn isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0 vbl vbn iref_i iref_q vdd vddd vss
* I PATH
xcelli ip in outp outn ti4 ti3 ti2 ti1 ti0 bi4 bi3 bi2 bi1 bi0 sip sin vcas vbb vdd vss rot_cell
xdaci im4 im3 im2 im1 im0 vddd vss vss vss ti4 ti3 ti2 ti1 ti0 bi4 bi3 bi2 bi1 bi0 iref_i vddd vss rot_dac
xsigni isgn sip sin vdd vddd vss vbn rot_sign

* Q PATH
xcellq qp qn outp outn tq4 tq3 tq2 tq1 tq0 bq4 bq3 bq2 bq1 bq0 sqp sqn vcas vbb vdd vss rot_cell
xdacq qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0 tq4 tq3 tq2 tq1 tq0 bq4 bq3 bq2 bq1 bq0 iref_q vddd vss rot_dac
xsignq qsgn sqp sqn vdd vddd vss vbn rot_sign

* CASCODE BASE
* One VBE plus 0.39 V leaves about 0.3 V across the DAC under the tail cascodes (0.25 V slow and hot).
xrc1 vdd vcas vss rppd w=0.5u l=13.5u
xqc vcas vcas nc vss npn13G2 Nx=2
xrc2 nc vss vss rppd w=0.5u l=3.62u
xcc vcas vss cap_cmim w=20u l=20u

* BLEED CASCODE BASE
* Shunt regulator at one VBE plus the drop of xra, so the bleed base currents of both cells (up to
* about 55 uA slow and hot) move vbb by a few mV. xqfix copies the IR part of vcas into xra, so vbb
* follows vcas about 0.23 V up and the bleed drains stay level with the tail drains. Only its base
* current of about 0.1 uA is taken from vcas. The capacitor across xra makes xqs a diode at high
* frequency, which keeps the local loop stable.
xru vdd vbb vss rppd w=1u l=17u
xrcs vbb cs vss rppd w=0.5u l=2.4u         ; holds the VCE of xqs near 1.2 V
xqs cs gs vss vss npn13G2 Nx=1
xra vbb gs vss rppd w=0.5u l=50u
xcra vbb gs cap_cmim w=10u l=10u
xqfix gs vcas efix vss npn13G2 Nx=1
xrfix efix vss vss rppd w=0.5u l=36.2u     ; ten times xrc2

* PAIR BASE BIAS
* Replica at the pair current density, so the tail nodes stay near 0.55 V over temperature.
xrb1 vdd vbl vss rppd w=0.5u l=6.34u
xqb vbl vbl nb vss npn13G2 Nx=1
xrb2 nb vss vss rppd w=0.5u l=3.28u
xcb vbl vss cap_cmim w=20u l=20u
.ends
