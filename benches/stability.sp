stability: differential input impedance of the whole rotator from 1 to 100 GHz
.include $ROOT/circuits/rotator.sp
.option method=gear reltol=1e-4
.nodeset v(ibias)=1.05

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}
ibench vdd ibias 100u

* DIFFERENTIAL DRIVE AT THE PINS
vdrivep inp 0 dc 0 ac 0.5
vdriven inn 0 dc 0 ac -0.5

* NEXT STAGE
rnext outp outn 1k
cnextp outp 0 100f
cnextn outn 0 100f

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
vtrim2 trim2 0 {vddd}
vtrim1 trim1 0 {vddd}
vtrim0 trim0 0 {vddd}
vdet_en det_en 0 0
vsample sample 0 0
vstrobe strobe 0 0
vchk chk 0 0
vrng rng 0 0
vrchk rchk 0 0

.control
* Highest gain: state 8 (both cells at 22), trim 1111
ac dec 50 1G 100G
let zin = (v(inp) - v(inn)) / (-i(vdrivep))
let resistance = real(zin)
meas ac re_high min resistance
setplot const
let high = ac1.re_high
* Lowest gain: state 0 (I alone at 31), trim 0000
let logic_high = @vdigital[dc]
alter vim3 dc=$&logic_high
alter vim0 dc=$&logic_high
alter vqm4 dc=0
alter vqm2 dc=0
alter vqm1 dc=0
alter vtrim3 dc=0
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0
ac dec 50 1G 100G
let zin = (v(inp) - v(inn)) / (-i(vdrivep))
let resistance = real(zin)
meas ac re_low min resistance
setplot const
let low = ac2.re_low
let re_zin_min_ohm = high
if low lt high
  let re_zin_min_ohm = low
end
echo "re_zin_min_ohm = $&re_zin_min_ohm"
echo "re_zin_high_gain_ohm = $&high"
echo "re_zin_low_gain_ohm = $&low"
.endc
.end
