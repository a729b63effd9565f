vm_core: gain of the drawn modulator core and its load at 40 GHz, I-only state at full scale, trim 1000
.include $ROOT/circuits/rot_vm.sp
.include $ROOT/circuits/rot_load.sp
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}
ibn vdd vbn 100u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=0.5u l=5u
iri vddd iref_i 100u
irq vddd iref_q 100u

* QUADRATURE DRIVE
* 50 ohm a side stands in for the filter, Q lags I by 90 degrees.
vsip sip 0 dc 0 ac 0.5
vsin sin 0 dc 0 ac 0.5 180
vsqp sqp 0 dc 0 ac 0.5 -90
vsqn sqn 0 dc 0 ac 0.5 90
rsip sip cip 50
rsin sin cin 50
rsqp sqp cqp 50
rsqn sqn cqn 50
xkip cip ip cap_cmim w=40u l=40u
xkin cin in cap_cmim w=40u l=40u
xkqp cqp qp cap_cmim w=40u l=40u
xkqn cqn qn cap_cmim w=40u l=40u

* BASE FEEDS FROM VBL
xfip vbl ip 0 rppd w=0.5u l=5u
xfin vbl in 0 rppd w=0.5u l=5u
xfqp vbl qp 0 rppd w=0.5u l=5u
xfqn vbl qn 0 rppd w=0.5u l=5u

* LOAD AND NEXT STAGE
xload outp outn vdd rot_load
rnext outp outn 1k
cnp outp 0 100f
cnn outn 0 100f

* WORDS: I +31, Q 0, trim 1000
visgn isgn 0 0
vim4 im4 0 {vddd}
vim3 im3 0 {vddd}
vim2 im2 0 {vddd}
vim1 im1 0 {vddd}
vim0 im0 0 {vddd}
vqsgn qsgn 0 0
vqm4 qm4 0 0
vqm3 qm3 0 0
vqm2 qm2 0 0
vqm1 qm1 0 0
vqm0 qm0 0 0
vt3 trim3 0 {vddd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xvm ip in qp qn outp outn isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0
+ vbl vbn iref_i iref_q vdd vddd 0 rot_vm

.control
ac lin 1 40g 40g
let g = (v(outp)-v(outn))/(v(ip)-v(in))
let x = db(mag(g))
echo "gain_db = $&x"
let x = db(mag(v(outp)-v(outn)))
echo "gain_emf_db = $&x"
.endc
.end
