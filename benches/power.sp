power: whole rotator in operation after calibration, supply currents from a transient
.include $ROOT/circuits/rotator.sp
.option method=gear reltol=1e-4
.nodeset v(ibias)=1.05

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}
ibench vdd ibias 100u

* SOURCE, -20 DBM AVAILABLE
vtonep sp 0 sin(0 0.04472 40G)
vtonen sn 0 sin(0 -0.04472 40G)
rsourcep sp inp 50
rsourcen sn inn 50

* NEXT STAGE
rnext outp outn 1k
cnextp outp 0 100f
cnextn outn 0 100f

* STATE 8, BOTH CELLS AT 22, TRIM 1000, DETECTOR OFF
xrot inp inn outp outn vdd vddd 0 ibias isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0
+ trim3 trim2 trim1 trim0 det_en sample strobe chk rng rchk cmp rotator
visgn isgn 0 0
vim4 im4 0 {vddd}
vim3 im3 0 0
vim2 im2 0 {vddd}
vim1 im1 0 {vddd}
vim0 im0 0 0
vqsgn qsgn 0 0
vqm4 qm4 0 {vddd}
vqm3 qm3 0 0
vqm2 qm2 0 {vddd}
vqm1 qm1 0 {vddd}
vqm0 qm0 0 0
vtrim3 trim3 0 {vddd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vdet_en det_en 0 0
vsample sample 0 0
vstrobe strobe 0 0
vchk chk 0 0
vrng rng 0 0
vrchk rchk 0 0

.control
tran 0.5p 1n 0 0.5p
meas tran idd avg i(vsupply) from=0.5n to=1n
meas tran iddd avg i(vdigital) from=0.5n to=1n
let power_mw = -1e3 * (@vsupply[dc] * idd + @vdigital[dc] * iddd)
let vdd_ma = -1e3 * idd
let vddd_ma = -1e3 * iddd
echo "power_mw = $&power_mw"
echo "vdd_ma = $&vdd_ma"
echo "vddd_ma = $&vddd_ma"
.endc
.end
