Vector modulator core and load, 40 GHz block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_cell.sp
.include ../../circuits/rot_dac.sp
.include ../../circuits/rot_sign.sp
.include ../../circuits/rot_vm.sp
.include ../../circuits/rot_load.sp
.option method=gear reltol=1e-4
.temp 27
.param vsup=2.5 vlogic=1.2

* SUPPLIES AND REFERENCES
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}
ibn vdd vbn 100u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=0.5u l=5u
iri vddd iref_i 100u
irq vddd iref_q 100u

* QUADRATURE DRIVE
* 50 ohm a side stands in for the filter, Q lags I by 90 degrees.
vsip sip 0 dc 0 ac 0.5 sin(0 0 40g 0 0 0)
vsin sin 0 dc 0 ac 0.5 180 sin(0 0 40g 0 0 180)
vsqp sqp 0 dc 0 ac 0.5 -90 sin(0 0 40g 0 0 -90)
vsqn sqn 0 dc 0 ac 0.5 90 sin(0 0 40g 0 0 90)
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
vload vdd vddl 0
xload outp outn vddl rot_load
rnext outp outn 1k
cnp outp 0 100f
cnn outn 0 100f

* CONTROL WORDS
visgn isgn isgnx dc 0
visgnx isgnx 0 dc 0 pulse(0 0 0 20p 20p 1n 2n)
vim4 im4 0 1.2
vim3 im3 0 1.2
vim2 im2 0 1.2
vim1 im1 0 1.2
vim0 im0 0 1.2
vqsgn qsgn 0 0
vqm4 qm4 0 0
vqm3 qm3 0 0
vqm2 qm2 0 0
vqm1 qm1 0 0
vqm0 qm0 0 0
vt3 trim3 0 1.2
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xvm ip in qp qn outp outn isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0 vbl vbn iref_i iref_q vdd vddd 0 rot_vm

.control
set noaskquit
let deg = 180/pi

* OPERATING POINT
op
if length(v(vbl)) < 1
  echo "op_failed = 1"
  quit
end
echo "op_failed = 0"
let x = v(vbl)
echo "vbl_v = $&x"
let x = v(xvm.vcas)
echo "vcas_v = $&x"
let x = v(xvm.xcelli.t4)
echo "tail4_i_v = $&x"
let x = v(xvm.xcelli.t0)
echo "tail0_i_v = $&x"
let x = v(xvm.ti4)
echo "dac_drain4_i_v = $&x"
let x = v(xvm.sip)
echo "quad_base_on_v = $&x"
let x = v(xvm.sin)
echo "quad_base_off_v = $&x"
let x = v(xvm.xsigni.ep)
echo "sign_drain_idle_v = $&x"

* BLEED BASE
* I at full scale and Q at zero carry the same unit currents, in the tails of one DAC and the
* bleeds of the other, so each pair of drains should sit level.
let x = v(xvm.vbb) - v(xvm.vcas)
echo "vbb_above_vcas_v = $&x"
foreach bit 4 3 2 1 0
  let x = v(xvm.bq{$bit}) - v(xvm.ti{$bit})
  echo "bleed_q_over_tail_i_v_$bit = $&x"
end
destroy all
setplot const

* JOB LIST
* Jobs 0-31 are the I path alone, 32-63 the Q path alone, 64-127 the 64 states,
* 128-143 the Q trim codes at full scale.
let kk = vector(64)
let iword = floor(31*cos(kk*pi/32)+0.5)
let qword = floor(31*sin(kk*pi/32)+0.5)
let njob = 144
let jiw = vector(njob)*0
let jqw = vector(njob)*0
let jtr = vector(njob)*0+8
let jion = vector(njob)*0+1
let jqon = vector(njob)*0+1
let j = 0
while j < 32
  let jiw[j] = j
  let jqon[j] = 0
  let n = j + 32
  let jqw[n] = j
  let jion[n] = 0
  let j = j + 1
end
let j = 0
while j < 64
  let n = j + 64
  let jiw[n] = iword[j]
  let jqw[n] = qword[j]
  let j = j + 1
end
let j = 0
while j < 16
  let n = j + 128
  let jqw[n] = 31
  let jion[n] = 0
  let jtr[n] = j
  let j = j + 1
end

* AC RUNS AT 40 GHZ
let gmag = vector(njob)*0
let gph = vector(njob)*0
let gpin = vector(njob)*0
let ppin = vector(njob)*0
let j = 0
while j < njob
  let w = jiw[j]
  let a = abs(w)
  alter @visgn[dc] = 1.2*(w lt 0)
  alter @vim4[dc] = 1.2*floor(a/16)
  alter @vim3[dc] = 1.2*(floor(a/8)-2*floor(a/16))
  alter @vim2[dc] = 1.2*(floor(a/4)-2*floor(a/8))
  alter @vim1[dc] = 1.2*(floor(a/2)-2*floor(a/4))
  alter @vim0[dc] = 1.2*(a-2*floor(a/2))
  let w = jqw[j]
  let a = abs(w)
  alter @vqsgn[dc] = 1.2*(w lt 0)
  alter @vqm4[dc] = 1.2*floor(a/16)
  alter @vqm3[dc] = 1.2*(floor(a/8)-2*floor(a/16))
  alter @vqm2[dc] = 1.2*(floor(a/4)-2*floor(a/8))
  alter @vqm1[dc] = 1.2*(floor(a/2)-2*floor(a/4))
  alter @vqm0[dc] = 1.2*(a-2*floor(a/2))
  let a = jtr[j]
  alter @vt3[dc] = 1.2*floor(a/8)
  alter @vt2[dc] = 1.2*(floor(a/4)-2*floor(a/8))
  alter @vt1[dc] = 1.2*(floor(a/2)-2*floor(a/4))
  alter @vt0[dc] = 1.2*(a-2*floor(a/2))
  let a = 0.5*jion[j]
  alter @vsip[acmag] = a
  alter @vsin[acmag] = a
  let a = 0.5*jqon[j]
  alter @vsqp[acmag] = a
  alter @vsqn[acmag] = a
  ac lin 1 40g 40g
  let g = v(outp)-v(outn)
  let gi = g/(v(ip)-v(in))
  let gq = g/(v(qp)-v(qn))
  setplot const
  let gmag[j] = mag(ac1.g)
  let gph[j] = ph(ac1.g)
  if jion[j] > 0
    let gpin[j] = mag(ac1.gi)
    let ppin[j] = ph(ac1.gi)
  else
    let gpin[j] = mag(ac1.gq)
    let ppin[j] = ph(ac1.gq)
  end
  destroy all
  setplot const
  let j = j + 1
end

* PATH GAINS
* gain_* is from the source EMF (100 ohm differential), cell_* from the cell pins.
foreach c 31 16 15 1 0
  let x = db(gmag[$c])
  echo "i_gain_db_$c = $&x"
  let x = gph[$c]*deg
  echo "i_phase_deg_$c = $&x"
  let n = $c + 32
  let x = db(gmag[n])
  echo "q_gain_db_$c = $&x"
  let x = gph[n]*deg
  echo "q_phase_deg_$c = $&x"
end
let code = 0
while code < 32
  let x = db(gmag[code])
  let y = gph[code]*deg
  echo "i_code_gain_db_$&code = $&x"
  echo "i_code_phase_deg_$&code = $&y"
  let n = code + 32
  let x = db(gmag[n])
  let y = gph[n]*deg
  echo "q_code_gain_db_$&code = $&x"
  echo "q_code_phase_deg_$&code = $&y"
  let code = code + 1
end
let x = db(gpin[31])
echo "i_cell_gain_db = $&x"
let x = db(gpin[63])
echo "q_cell_gain_db = $&x"

* BIT WEIGHT ERRORS
* Every code against 1/31 of full scale, as magnitude error in LSB and phase against code 31.
let wmax = 0
let pmax = 0
let code = 1
while code < 32
  let n = code
  while n < 64
    let full = 31 + 32*(n gt 31)
    let x = gmag[n]/gmag[full]*31 - code
    let y = (gph[n]-gph[full])*deg
    let y = y - 360*floor((y+180)/360)
    if abs(x) > wmax
      let wmax = abs(x)
    end
    if abs(y) > pmax
      let pmax = abs(y)
    end
    let n = n + 32
  end
  let code = code + 1
end
echo "code_weight_error_max_lsb = $&wmax"
echo "code_phase_spread_max_deg = $&pmax"
let x = (gph[63]-gph[31])*deg
let x = x - 360*floor((x+180)/360)
echo "q_minus_i_phase_deg = $&x"

* 64 STATES
* Phase error against the 5.625 degree fall per state, reference phase and mean gain removed.
let sph = vector(64)*0
let sdb = vector(64)*0
let k = 0
while k < 64
  let n = k + 64
  let y = (gph[n]-gph[64])*deg + k*5.625
  let sph[k] = y - 360*floor((y+180)/360)
  let sdb[k] = db(gmag[n])
  let k = k + 1
end
let sph = sph - mean(sph)
let x = mean(sdb)
echo "states_gain_avg_db = $&x"
let sdb = sdb - mean(sdb)
let x = sqrt(mean(sph*sph))
echo "states_rms_phase_deg = $&x"
let x = sqrt(mean(sdb*sdb))
echo "states_rms_gain_db = $&x"
let x = vecmax(abs(sph))
echo "states_max_phase_deg = $&x"
let x = vecmax(abs(sdb))
echo "states_max_gain_db = $&x"

* TRIM STEPS
let tdb = vector(16)*0
let t = 0
while t < 16
  let n = t + 128
  let tdb[t] = db(gmag[n]) - db(gmag[136])
  let x = tdb[t]
  echo "trim_gain_db_$&t = $&x"
  let t = t + 1
end
let smin = 1
let smax = 0
let t = 1
while t < 16
  let x = tdb[t] - tdb[t-1]
  if x < smin
    let smin = x
  end
  if x > smax
    let smax = x
  end
  let t = t + 1
end
echo "trim_step_min_db = $&smin"
echo "trim_step_max_db = $&smax"

* QUAD CURRENT AND SUPPLIES
alter @vt3[dc] = 1.2
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
foreach code 0 31
  let x = 1.2*($code gt 0)
  alter @vqsgn[dc] = 0
  alter @vim4[dc] = x
  alter @vim3[dc] = x
  alter @vim2[dc] = x
  alter @vim1[dc] = x
  alter @vim0[dc] = x
  alter @vqm4[dc] = x
  alter @vqm3[dc] = x
  alter @vqm2[dc] = x
  alter @vqm1[dc] = x
  alter @vqm0[dc] = x
  op
  let x = i(vload)*1000
  echo "quad_current_ma_code$code = $&x"
  let x = -i(vdd)*1000
  echo "vdd_current_ma_code$code = $&x"
  let x = -i(vddd)*1000
  echo "vddd_current_ma_code$code = $&x"
  destroy all
  setplot const
end

* SIGN CHANGE AT THE SHIFTER DRAINS
alter @visgnx[pulse] = [ 0 1.2 2n 20p 20p 8n 20n ]
tran 20p 14n 0 20p
let x = vecmax(v(xvm.xsigni.ep))
echo "sign_drain_max_v = $&x"
let x = vecmax(v(xvm.xsigni.en))
echo "sign_drain_max_n_v = $&x"
destroy all
setplot const
alter @visgnx[pulse] = [ 0 0 0 20p 20p 1n 2n ]

* STRESS AT 2.625 V, FULL OUTPUT SWING
* State 8 (I = Q = 22) driven into compression until the output reaches about 0.46 V
* peak a side. The drive is cubed up each pass because the gain is already compressing,
* at most doubling a pass and never past 0.5 V EMF a side.
alter @vdd[dc] = 2.625
alter @vddd[dc] = 1.26
alter @vim4[dc] = 1.2
alter @vim3[dc] = 0
alter @vim2[dc] = 1.2
alter @vim1[dc] = 1.2
alter @vim0[dc] = 0
alter @vqm4[dc] = 1.2
alter @vqm3[dc] = 0
alter @vqm2[dc] = 1.2
alter @vqm1[dc] = 1.2
alter @vqm0[dc] = 0
let amp = 0.46/gmag[72]
let pass = 0
while pass < 3
  alter @vsip[sin] = [ 0 $&amp 40g 0 0 0 ]
  alter @vsin[sin] = [ 0 $&amp 40g 0 0 180 ]
  alter @vsqp[sin] = [ 0 $&amp 40g 0 0 -90 ]
  alter @vsqn[sin] = [ 0 $&amp 40g 0 0 90 ]
  tran 0.5p 300p 0 0.5p
  let x = vecmax(v(outp)-v(vddl))
  set peak = "$&x"
  destroy all
  setplot const
  let f = (0.46/$peak)^3
  if f > 2
    let f = 2
  end
  let amp = amp*f
  if amp > 0.5
    let amp = 0.5
  end
  let pass = pass + 1
end
echo "stress_drive_emf_v = $&amp"
alter @vsip[sin] = [ 0 $&amp 40g 0 0 0 ]
alter @vsin[sin] = [ 0 $&amp 40g 0 0 180 ]
alter @vsqp[sin] = [ 0 $&amp 40g 0 0 -90 ]
alter @vsqn[sin] = [ 0 $&amp 40g 0 0 90 ]
foreach tc 27 -40 85
  option temp = $tc
  tran 0.5p 300p 0 0.5p
  let x = vecmax(v(outp)-v(vddl))
  echo "stress_out_peak_v_$tc = $&x"
  let vce = vector(64)*0
  let vce[0] = vecmax(v(outn)-v(xvm.xcelli.xa))
  let vce[1] = vecmax(v(outn)-v(xvm.xcelli.xb))
  let vce[2] = vecmax(v(outn)-v(xvm.xcellq.xa))
  let vce[3] = vecmax(v(outn)-v(xvm.xcellq.xb))
  let vce[4] = vecmax(v(outp)-v(xvm.xcelli.xa))
  let vce[5] = vecmax(v(outp)-v(xvm.xcelli.xb))
  let vce[6] = vecmax(v(outp)-v(xvm.xcellq.xa))
  let vce[7] = vecmax(v(outp)-v(xvm.xcellq.xb))
  let vce[8] = vecmax(v(vbl)-v(xvm.nb))
  let vce[9] = vecmax(v(xvm.sin)-v(xvm.xsigni.en))
  let vce[10] = vecmax(v(xvm.sip)-v(xvm.xsigni.ep))
  let vce[11] = vecmax(v(xvm.sqn)-v(xvm.xsignq.en))
  let vce[12] = vecmax(v(xvm.sqp)-v(xvm.xsignq.ep))
  let vce[13] = vecmax(v(xvm.vcas)-v(xvm.nc))
  let vce[14] = vecmax(v(xvm.xcelli.t0)-v(xvm.ti0))
  let vce[15] = vecmax(v(xvm.xcelli.t1)-v(xvm.ti1))
  let vce[16] = vecmax(v(xvm.xcelli.t2)-v(xvm.ti2))
  let vce[17] = vecmax(v(xvm.xcelli.t3)-v(xvm.ti3))
  let vce[18] = vecmax(v(xvm.xcelli.t4)-v(xvm.ti4))
  let vce[19] = vecmax(v(xvm.xcelli.xa)-v(xvm.bi1))
  let vce[20] = vecmax(v(xvm.xcelli.xa)-v(xvm.bi4))
  let vce[21] = vecmax(v(xvm.xcelli.xa)-v(xvm.xcelli.e0p))
  let vce[22] = vecmax(v(xvm.xcelli.xa)-v(xvm.xcelli.e1p))
  let vce[23] = vecmax(v(xvm.xcelli.xa)-v(xvm.xcelli.e2p))
  let vce[24] = vecmax(v(xvm.xcelli.xa)-v(xvm.xcelli.e3p))
  let vce[25] = vecmax(v(xvm.xcelli.xa)-v(xvm.xcelli.e4p))
  let vce[26] = vecmax(v(xvm.xcelli.xb)-v(xvm.bi0))
  let vce[27] = vecmax(v(xvm.xcelli.xb)-v(xvm.bi2))
  let vce[28] = vecmax(v(xvm.xcelli.xb)-v(xvm.bi3))
  let vce[29] = vecmax(v(xvm.xcelli.xb)-v(xvm.xcelli.e0n))
  let vce[30] = vecmax(v(xvm.xcelli.xb)-v(xvm.xcelli.e1n))
  let vce[31] = vecmax(v(xvm.xcelli.xb)-v(xvm.xcelli.e2n))
  let vce[32] = vecmax(v(xvm.xcelli.xb)-v(xvm.xcelli.e3n))
  let vce[33] = vecmax(v(xvm.xcelli.xb)-v(xvm.xcelli.e4n))
  let vce[34] = vecmax(v(xvm.xcellq.t0)-v(xvm.tq0))
  let vce[35] = vecmax(v(xvm.xcellq.t1)-v(xvm.tq1))
  let vce[36] = vecmax(v(xvm.xcellq.t2)-v(xvm.tq2))
  let vce[37] = vecmax(v(xvm.xcellq.t3)-v(xvm.tq3))
  let vce[38] = vecmax(v(xvm.xcellq.t4)-v(xvm.tq4))
  let vce[39] = vecmax(v(xvm.xcellq.xa)-v(xvm.bq1))
  let vce[40] = vecmax(v(xvm.xcellq.xa)-v(xvm.bq4))
  let vce[41] = vecmax(v(xvm.xcellq.xa)-v(xvm.xcellq.e0p))
  let vce[42] = vecmax(v(xvm.xcellq.xa)-v(xvm.xcellq.e1p))
  let vce[43] = vecmax(v(xvm.xcellq.xa)-v(xvm.xcellq.e2p))
  let vce[44] = vecmax(v(xvm.xcellq.xa)-v(xvm.xcellq.e3p))
  let vce[45] = vecmax(v(xvm.xcellq.xa)-v(xvm.xcellq.e4p))
  let vce[46] = vecmax(v(xvm.xcellq.xb)-v(xvm.bq0))
  let vce[47] = vecmax(v(xvm.xcellq.xb)-v(xvm.bq2))
  let vce[48] = vecmax(v(xvm.xcellq.xb)-v(xvm.bq3))
  let vce[49] = vecmax(v(xvm.xcellq.xb)-v(xvm.xcellq.e0n))
  let vce[50] = vecmax(v(xvm.xcellq.xb)-v(xvm.xcellq.e1n))
  let vce[51] = vecmax(v(xvm.xcellq.xb)-v(xvm.xcellq.e2n))
  let vce[52] = vecmax(v(xvm.xcellq.xb)-v(xvm.xcellq.e3n))
  let vce[53] = vecmax(v(xvm.xcellq.xb)-v(xvm.xcellq.e4n))
  let vce[54] = vecmax(v(xvm.xsigni.d1)-v(xvm.xsigni.d2))
  let vce[55] = vecmax(v(xvm.xsigni.en)-v(xvm.xsigni.ekn))
  let vce[56] = vecmax(v(xvm.xsigni.ep)-v(xvm.xsigni.ekp))
  let vce[57] = vecmax(v(xvm.xsigni.ns)-v(xvm.xsigni.es))
  let vce[58] = vecmax(v(xvm.xsigni.vcb)-v(xvm.xsigni.d1))
  let vce[59] = vecmax(v(xvm.xsignq.d1)-v(xvm.xsignq.d2))
  let vce[60] = vecmax(v(xvm.xsignq.en)-v(xvm.xsignq.ekn))
  let vce[61] = vecmax(v(xvm.xsignq.ep)-v(xvm.xsignq.ekp))
  let vce[62] = vecmax(v(xvm.xsignq.ns)-v(xvm.xsignq.es))
  let vce[63] = vecmax(v(xvm.xsignq.vcb)-v(xvm.xsignq.d1))
  let vlv = vector(322)*0
  let vlv[0] = vecmax(abs(v(im0)-v(vddd)))
  let vlv[1] = vecmax(abs(v(im0)-0))
  let vlv[2] = vecmax(abs(v(im0)-v(xvm.xdaci.m0n)))
  let vlv[3] = vecmax(abs(v(im1)-v(vddd)))
  let vlv[4] = vecmax(abs(v(im1)-0))
  let vlv[5] = vecmax(abs(v(im1)-v(xvm.xdaci.m1n)))
  let vlv[6] = vecmax(abs(v(im2)-v(vddd)))
  let vlv[7] = vecmax(abs(v(im2)-0))
  let vlv[8] = vecmax(abs(v(im2)-v(xvm.xdaci.m2n)))
  let vlv[9] = vecmax(abs(v(im3)-v(vddd)))
  let vlv[10] = vecmax(abs(v(im3)-0))
  let vlv[11] = vecmax(abs(v(im3)-v(xvm.xdaci.m3n)))
  let vlv[12] = vecmax(abs(v(im4)-v(vddd)))
  let vlv[13] = vecmax(abs(v(im4)-0))
  let vlv[14] = vecmax(abs(v(im4)-v(xvm.xdaci.m4n)))
  let vlv[15] = vecmax(abs(v(iref_i)-0))
  let vlv[16] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nd0)))
  let vlv[17] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nd1)))
  let vlv[18] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nd2)))
  let vlv[19] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nd3)))
  let vlv[20] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nn0)))
  let vlv[21] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nn1)))
  let vlv[22] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nn2)))
  let vlv[23] = vecmax(abs(v(iref_i)-v(xvm.xdaci.nn3)))
  let vlv[24] = vecmax(abs(v(iref_i)-v(xvm.xdaci.pg)))
  let vlv[25] = vecmax(abs(v(iref_i)-v(xvm.xdaci.t0b)))
  let vlv[26] = vecmax(abs(v(iref_i)-v(xvm.xdaci.t1b)))
  let vlv[27] = vecmax(abs(v(iref_i)-v(xvm.xdaci.t2b)))
  let vlv[28] = vecmax(abs(v(iref_i)-v(xvm.xdaci.t3b)))
  let vlv[29] = vecmax(abs(v(iref_q)-0))
  let vlv[30] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nd0)))
  let vlv[31] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nd1)))
  let vlv[32] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nd2)))
  let vlv[33] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nd3)))
  let vlv[34] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nn0)))
  let vlv[35] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nn1)))
  let vlv[36] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nn2)))
  let vlv[37] = vecmax(abs(v(iref_q)-v(xvm.xdacq.nn3)))
  let vlv[38] = vecmax(abs(v(iref_q)-v(xvm.xdacq.pg)))
  let vlv[39] = vecmax(abs(v(iref_q)-v(xvm.xdacq.t0b)))
  let vlv[40] = vecmax(abs(v(iref_q)-v(xvm.xdacq.t1b)))
  let vlv[41] = vecmax(abs(v(iref_q)-v(xvm.xdacq.t2b)))
  let vlv[42] = vecmax(abs(v(iref_q)-v(xvm.xdacq.t3b)))
  let vlv[43] = vecmax(abs(v(isgn)-v(vddd)))
  let vlv[44] = vecmax(abs(v(isgn)-0))
  let vlv[45] = vecmax(abs(v(isgn)-v(xvm.xsigni.sgnb)))
  let vlv[46] = vecmax(abs(v(qm0)-v(vddd)))
  let vlv[47] = vecmax(abs(v(qm0)-0))
  let vlv[48] = vecmax(abs(v(qm0)-v(xvm.xdacq.m0n)))
  let vlv[49] = vecmax(abs(v(qm1)-v(vddd)))
  let vlv[50] = vecmax(abs(v(qm1)-0))
  let vlv[51] = vecmax(abs(v(qm1)-v(xvm.xdacq.m1n)))
  let vlv[52] = vecmax(abs(v(qm2)-v(vddd)))
  let vlv[53] = vecmax(abs(v(qm2)-0))
  let vlv[54] = vecmax(abs(v(qm2)-v(xvm.xdacq.m2n)))
  let vlv[55] = vecmax(abs(v(qm3)-v(vddd)))
  let vlv[56] = vecmax(abs(v(qm3)-0))
  let vlv[57] = vecmax(abs(v(qm3)-v(xvm.xdacq.m3n)))
  let vlv[58] = vecmax(abs(v(qm4)-v(vddd)))
  let vlv[59] = vecmax(abs(v(qm4)-0))
  let vlv[60] = vecmax(abs(v(qm4)-v(xvm.xdacq.m4n)))
  let vlv[61] = vecmax(abs(v(qsgn)-v(vddd)))
  let vlv[62] = vecmax(abs(v(qsgn)-0))
  let vlv[63] = vecmax(abs(v(qsgn)-v(xvm.xsignq.sgnb)))
  let vlv[64] = vecmax(abs(v(trim0)-v(vddd)))
  let vlv[65] = vecmax(abs(v(trim0)-0))
  let vlv[66] = vecmax(abs(v(trim0)-v(xvm.xdacq.nn0)))
  let vlv[67] = vecmax(abs(v(trim0)-v(xvm.xdacq.pg)))
  let vlv[68] = vecmax(abs(v(trim0)-v(xvm.xdacq.t0b)))
  let vlv[69] = vecmax(abs(v(trim1)-v(vddd)))
  let vlv[70] = vecmax(abs(v(trim1)-0))
  let vlv[71] = vecmax(abs(v(trim1)-v(xvm.xdacq.nn1)))
  let vlv[72] = vecmax(abs(v(trim1)-v(xvm.xdacq.pg)))
  let vlv[73] = vecmax(abs(v(trim1)-v(xvm.xdacq.t1b)))
  let vlv[74] = vecmax(abs(v(trim2)-v(vddd)))
  let vlv[75] = vecmax(abs(v(trim2)-0))
  let vlv[76] = vecmax(abs(v(trim2)-v(xvm.xdacq.nn2)))
  let vlv[77] = vecmax(abs(v(trim2)-v(xvm.xdacq.pg)))
  let vlv[78] = vecmax(abs(v(trim2)-v(xvm.xdacq.t2b)))
  let vlv[79] = vecmax(abs(v(trim3)-v(vddd)))
  let vlv[80] = vecmax(abs(v(trim3)-0))
  let vlv[81] = vecmax(abs(v(trim3)-v(xvm.xdacq.nn3)))
  let vlv[82] = vecmax(abs(v(trim3)-v(xvm.xdacq.pg)))
  let vlv[83] = vecmax(abs(v(trim3)-v(xvm.xdacq.t3b)))
  let vlv[84] = vecmax(abs(v(vddd)-0))
  let vlv[85] = vecmax(abs(v(vddd)-v(xvm.xdaci.bg)))
  let vlv[86] = vecmax(abs(v(vddd)-v(xvm.xdaci.m0n)))
  let vlv[87] = vecmax(abs(v(vddd)-v(xvm.xdaci.m0p)))
  let vlv[88] = vecmax(abs(v(vddd)-v(xvm.xdaci.m1n)))
  let vlv[89] = vecmax(abs(v(vddd)-v(xvm.xdaci.m1p)))
  let vlv[90] = vecmax(abs(v(vddd)-v(xvm.xdaci.m2n)))
  let vlv[91] = vecmax(abs(v(vddd)-v(xvm.xdaci.m2p)))
  let vlv[92] = vecmax(abs(v(vddd)-v(xvm.xdaci.m3n)))
  let vlv[93] = vecmax(abs(v(vddd)-v(xvm.xdaci.m3p)))
  let vlv[94] = vecmax(abs(v(vddd)-v(xvm.xdaci.m4n)))
  let vlv[95] = vecmax(abs(v(vddd)-v(xvm.xdaci.m4p)))
  let vlv[96] = vecmax(abs(v(vddd)-v(xvm.xdaci.nn3)))
  let vlv[97] = vecmax(abs(v(vddd)-v(xvm.xdaci.pg)))
  let vlv[98] = vecmax(abs(v(vddd)-v(xvm.xdaci.t0b)))
  let vlv[99] = vecmax(abs(v(vddd)-v(xvm.xdaci.t1b)))
  let vlv[100] = vecmax(abs(v(vddd)-v(xvm.xdaci.t2b)))
  let vlv[101] = vecmax(abs(v(vddd)-v(xvm.xdaci.t3b)))
  let vlv[102] = vecmax(abs(v(vddd)-v(xvm.xdacq.bg)))
  let vlv[103] = vecmax(abs(v(vddd)-v(xvm.xdacq.m0n)))
  let vlv[104] = vecmax(abs(v(vddd)-v(xvm.xdacq.m0p)))
  let vlv[105] = vecmax(abs(v(vddd)-v(xvm.xdacq.m1n)))
  let vlv[106] = vecmax(abs(v(vddd)-v(xvm.xdacq.m1p)))
  let vlv[107] = vecmax(abs(v(vddd)-v(xvm.xdacq.m2n)))
  let vlv[108] = vecmax(abs(v(vddd)-v(xvm.xdacq.m2p)))
  let vlv[109] = vecmax(abs(v(vddd)-v(xvm.xdacq.m3n)))
  let vlv[110] = vecmax(abs(v(vddd)-v(xvm.xdacq.m3p)))
  let vlv[111] = vecmax(abs(v(vddd)-v(xvm.xdacq.m4n)))
  let vlv[112] = vecmax(abs(v(vddd)-v(xvm.xdacq.m4p)))
  let vlv[113] = vecmax(abs(v(vddd)-v(xvm.xdacq.pg)))
  let vlv[114] = vecmax(abs(v(vddd)-v(xvm.xdacq.t0b)))
  let vlv[115] = vecmax(abs(v(vddd)-v(xvm.xdacq.t1b)))
  let vlv[116] = vecmax(abs(v(vddd)-v(xvm.xdacq.t2b)))
  let vlv[117] = vecmax(abs(v(vddd)-v(xvm.xdacq.t3b)))
  let vlv[118] = vecmax(abs(v(vddd)-v(xvm.xsigni.sgnb)))
  let vlv[119] = vecmax(abs(v(vddd)-v(xvm.xsigni.sgnd)))
  let vlv[120] = vecmax(abs(v(vddd)-v(xvm.xsignq.sgnb)))
  let vlv[121] = vecmax(abs(v(vddd)-v(xvm.xsignq.sgnd)))
  let vlv[122] = vecmax(abs(0-v(xvm.bi0)))
  let vlv[123] = vecmax(abs(0-v(xvm.bi1)))
  let vlv[124] = vecmax(abs(0-v(xvm.bi2)))
  let vlv[125] = vecmax(abs(0-v(xvm.bi3)))
  let vlv[126] = vecmax(abs(0-v(xvm.bi4)))
  let vlv[127] = vecmax(abs(0-v(xvm.bq0)))
  let vlv[128] = vecmax(abs(0-v(xvm.bq1)))
  let vlv[129] = vecmax(abs(0-v(xvm.bq2)))
  let vlv[130] = vecmax(abs(0-v(xvm.bq3)))
  let vlv[131] = vecmax(abs(0-v(xvm.bq4)))
  let vlv[132] = vecmax(abs(0-v(xvm.ti0)))
  let vlv[133] = vecmax(abs(0-v(xvm.ti1)))
  let vlv[134] = vecmax(abs(0-v(xvm.ti2)))
  let vlv[135] = vecmax(abs(0-v(xvm.ti3)))
  let vlv[136] = vecmax(abs(0-v(xvm.ti4)))
  let vlv[137] = vecmax(abs(0-v(xvm.tq0)))
  let vlv[138] = vecmax(abs(0-v(xvm.tq1)))
  let vlv[139] = vecmax(abs(0-v(xvm.tq2)))
  let vlv[140] = vecmax(abs(0-v(xvm.tq3)))
  let vlv[141] = vecmax(abs(0-v(xvm.tq4)))
  let vlv[142] = vecmax(abs(0-v(xvm.xdaci.bg)))
  let vlv[143] = vecmax(abs(0-v(xvm.xdaci.m0n)))
  let vlv[144] = vecmax(abs(0-v(xvm.xdaci.m0p)))
  let vlv[145] = vecmax(abs(0-v(xvm.xdaci.m1n)))
  let vlv[146] = vecmax(abs(0-v(xvm.xdaci.m1p)))
  let vlv[147] = vecmax(abs(0-v(xvm.xdaci.m2n)))
  let vlv[148] = vecmax(abs(0-v(xvm.xdaci.m2p)))
  let vlv[149] = vecmax(abs(0-v(xvm.xdaci.m3n)))
  let vlv[150] = vecmax(abs(0-v(xvm.xdaci.m3p)))
  let vlv[151] = vecmax(abs(0-v(xvm.xdaci.m4n)))
  let vlv[152] = vecmax(abs(0-v(xvm.xdaci.m4p)))
  let vlv[153] = vecmax(abs(0-v(xvm.xdaci.nd0)))
  let vlv[154] = vecmax(abs(0-v(xvm.xdaci.nd1)))
  let vlv[155] = vecmax(abs(0-v(xvm.xdaci.nd2)))
  let vlv[156] = vecmax(abs(0-v(xvm.xdaci.nd3)))
  let vlv[157] = vecmax(abs(0-v(xvm.xdaci.nn0)))
  let vlv[158] = vecmax(abs(0-v(xvm.xdaci.nn1)))
  let vlv[159] = vecmax(abs(0-v(xvm.xdaci.nn2)))
  let vlv[160] = vecmax(abs(0-v(xvm.xdaci.nn3)))
  let vlv[161] = vecmax(abs(0-v(xvm.xdaci.ns0)))
  let vlv[162] = vecmax(abs(0-v(xvm.xdaci.ns1)))
  let vlv[163] = vecmax(abs(0-v(xvm.xdaci.ns2)))
  let vlv[164] = vecmax(abs(0-v(xvm.xdaci.ns3)))
  let vlv[165] = vecmax(abs(0-v(xvm.xdaci.ns4)))
  let vlv[166] = vecmax(abs(0-v(xvm.xdaci.pg)))
  let vlv[167] = vecmax(abs(0-v(xvm.xdaci.t0b)))
  let vlv[168] = vecmax(abs(0-v(xvm.xdaci.t1b)))
  let vlv[169] = vecmax(abs(0-v(xvm.xdaci.t2b)))
  let vlv[170] = vecmax(abs(0-v(xvm.xdaci.t3b)))
  let vlv[171] = vecmax(abs(0-v(xvm.xdacq.bg)))
  let vlv[172] = vecmax(abs(0-v(xvm.xdacq.m0n)))
  let vlv[173] = vecmax(abs(0-v(xvm.xdacq.m0p)))
  let vlv[174] = vecmax(abs(0-v(xvm.xdacq.m1n)))
  let vlv[175] = vecmax(abs(0-v(xvm.xdacq.m1p)))
  let vlv[176] = vecmax(abs(0-v(xvm.xdacq.m2n)))
  let vlv[177] = vecmax(abs(0-v(xvm.xdacq.m2p)))
  let vlv[178] = vecmax(abs(0-v(xvm.xdacq.m3n)))
  let vlv[179] = vecmax(abs(0-v(xvm.xdacq.m3p)))
  let vlv[180] = vecmax(abs(0-v(xvm.xdacq.m4n)))
  let vlv[181] = vecmax(abs(0-v(xvm.xdacq.m4p)))
  let vlv[182] = vecmax(abs(0-v(xvm.xdacq.nd0)))
  let vlv[183] = vecmax(abs(0-v(xvm.xdacq.nd1)))
  let vlv[184] = vecmax(abs(0-v(xvm.xdacq.nd2)))
  let vlv[185] = vecmax(abs(0-v(xvm.xdacq.nd3)))
  let vlv[186] = vecmax(abs(0-v(xvm.xdacq.nn0)))
  let vlv[187] = vecmax(abs(0-v(xvm.xdacq.nn1)))
  let vlv[188] = vecmax(abs(0-v(xvm.xdacq.nn2)))
  let vlv[189] = vecmax(abs(0-v(xvm.xdacq.nn3)))
  let vlv[190] = vecmax(abs(0-v(xvm.xdacq.ns0)))
  let vlv[191] = vecmax(abs(0-v(xvm.xdacq.ns1)))
  let vlv[192] = vecmax(abs(0-v(xvm.xdacq.ns2)))
  let vlv[193] = vecmax(abs(0-v(xvm.xdacq.ns3)))
  let vlv[194] = vecmax(abs(0-v(xvm.xdacq.ns4)))
  let vlv[195] = vecmax(abs(0-v(xvm.xdacq.pg)))
  let vlv[196] = vecmax(abs(0-v(xvm.xdacq.t0b)))
  let vlv[197] = vecmax(abs(0-v(xvm.xdacq.t1b)))
  let vlv[198] = vecmax(abs(0-v(xvm.xdacq.t2b)))
  let vlv[199] = vecmax(abs(0-v(xvm.xdacq.t3b)))
  let vlv[200] = vecmax(abs(0-v(xvm.xsigni.en)))
  let vlv[201] = vecmax(abs(0-v(xvm.xsigni.ep)))
  let vlv[202] = vecmax(abs(0-v(xvm.xsigni.ns)))
  let vlv[203] = vecmax(abs(0-v(xvm.xsigni.sgnb)))
  let vlv[204] = vecmax(abs(0-v(xvm.xsigni.sgnd)))
  let vlv[205] = vecmax(abs(0-v(xvm.xsignq.en)))
  let vlv[206] = vecmax(abs(0-v(xvm.xsignq.ep)))
  let vlv[207] = vecmax(abs(0-v(xvm.xsignq.ns)))
  let vlv[208] = vecmax(abs(0-v(xvm.xsignq.sgnb)))
  let vlv[209] = vecmax(abs(0-v(xvm.xsignq.sgnd)))
  let vlv[210] = vecmax(abs(v(xvm.bi0)-v(xvm.xdaci.m0n)))
  let vlv[211] = vecmax(abs(v(xvm.bi0)-v(xvm.xdaci.ns0)))
  let vlv[212] = vecmax(abs(v(xvm.bi1)-v(xvm.xdaci.m1n)))
  let vlv[213] = vecmax(abs(v(xvm.bi1)-v(xvm.xdaci.ns1)))
  let vlv[214] = vecmax(abs(v(xvm.bi2)-v(xvm.xdaci.m2n)))
  let vlv[215] = vecmax(abs(v(xvm.bi2)-v(xvm.xdaci.ns2)))
  let vlv[216] = vecmax(abs(v(xvm.bi3)-v(xvm.xdaci.m3n)))
  let vlv[217] = vecmax(abs(v(xvm.bi3)-v(xvm.xdaci.ns3)))
  let vlv[218] = vecmax(abs(v(xvm.bi4)-v(xvm.xdaci.m4n)))
  let vlv[219] = vecmax(abs(v(xvm.bi4)-v(xvm.xdaci.ns4)))
  let vlv[220] = vecmax(abs(v(xvm.bq0)-v(xvm.xdacq.m0n)))
  let vlv[221] = vecmax(abs(v(xvm.bq0)-v(xvm.xdacq.ns0)))
  let vlv[222] = vecmax(abs(v(xvm.bq1)-v(xvm.xdacq.m1n)))
  let vlv[223] = vecmax(abs(v(xvm.bq1)-v(xvm.xdacq.ns1)))
  let vlv[224] = vecmax(abs(v(xvm.bq2)-v(xvm.xdacq.m2n)))
  let vlv[225] = vecmax(abs(v(xvm.bq2)-v(xvm.xdacq.ns2)))
  let vlv[226] = vecmax(abs(v(xvm.bq3)-v(xvm.xdacq.m3n)))
  let vlv[227] = vecmax(abs(v(xvm.bq3)-v(xvm.xdacq.ns3)))
  let vlv[228] = vecmax(abs(v(xvm.bq4)-v(xvm.xdacq.m4n)))
  let vlv[229] = vecmax(abs(v(xvm.bq4)-v(xvm.xdacq.ns4)))
  let vlv[230] = vecmax(abs(v(xvm.ti0)-v(xvm.xdaci.m0p)))
  let vlv[231] = vecmax(abs(v(xvm.ti0)-v(xvm.xdaci.ns0)))
  let vlv[232] = vecmax(abs(v(xvm.ti1)-v(xvm.xdaci.m1p)))
  let vlv[233] = vecmax(abs(v(xvm.ti1)-v(xvm.xdaci.ns1)))
  let vlv[234] = vecmax(abs(v(xvm.ti2)-v(xvm.xdaci.m2p)))
  let vlv[235] = vecmax(abs(v(xvm.ti2)-v(xvm.xdaci.ns2)))
  let vlv[236] = vecmax(abs(v(xvm.ti3)-v(xvm.xdaci.m3p)))
  let vlv[237] = vecmax(abs(v(xvm.ti3)-v(xvm.xdaci.ns3)))
  let vlv[238] = vecmax(abs(v(xvm.ti4)-v(xvm.xdaci.m4p)))
  let vlv[239] = vecmax(abs(v(xvm.ti4)-v(xvm.xdaci.ns4)))
  let vlv[240] = vecmax(abs(v(xvm.tq0)-v(xvm.xdacq.m0p)))
  let vlv[241] = vecmax(abs(v(xvm.tq0)-v(xvm.xdacq.ns0)))
  let vlv[242] = vecmax(abs(v(xvm.tq1)-v(xvm.xdacq.m1p)))
  let vlv[243] = vecmax(abs(v(xvm.tq1)-v(xvm.xdacq.ns1)))
  let vlv[244] = vecmax(abs(v(xvm.tq2)-v(xvm.xdacq.m2p)))
  let vlv[245] = vecmax(abs(v(xvm.tq2)-v(xvm.xdacq.ns2)))
  let vlv[246] = vecmax(abs(v(xvm.tq3)-v(xvm.xdacq.m3p)))
  let vlv[247] = vecmax(abs(v(xvm.tq3)-v(xvm.xdacq.ns3)))
  let vlv[248] = vecmax(abs(v(xvm.tq4)-v(xvm.xdacq.m4p)))
  let vlv[249] = vecmax(abs(v(xvm.tq4)-v(xvm.xdacq.ns4)))
  let vlv[250] = vecmax(abs(v(xvm.xdaci.bg)-v(xvm.xdaci.ns0)))
  let vlv[251] = vecmax(abs(v(xvm.xdaci.bg)-v(xvm.xdaci.ns1)))
  let vlv[252] = vecmax(abs(v(xvm.xdaci.bg)-v(xvm.xdaci.ns2)))
  let vlv[253] = vecmax(abs(v(xvm.xdaci.bg)-v(xvm.xdaci.ns3)))
  let vlv[254] = vecmax(abs(v(xvm.xdaci.bg)-v(xvm.xdaci.ns4)))
  let vlv[255] = vecmax(abs(v(xvm.xdaci.bg)-v(xvm.xdaci.pg)))
  let vlv[256] = vecmax(abs(v(xvm.xdaci.m0n)-v(xvm.xdaci.m0p)))
  let vlv[257] = vecmax(abs(v(xvm.xdaci.m0n)-v(xvm.xdaci.ns0)))
  let vlv[258] = vecmax(abs(v(xvm.xdaci.m0p)-v(xvm.xdaci.ns0)))
  let vlv[259] = vecmax(abs(v(xvm.xdaci.m1n)-v(xvm.xdaci.m1p)))
  let vlv[260] = vecmax(abs(v(xvm.xdaci.m1n)-v(xvm.xdaci.ns1)))
  let vlv[261] = vecmax(abs(v(xvm.xdaci.m1p)-v(xvm.xdaci.ns1)))
  let vlv[262] = vecmax(abs(v(xvm.xdaci.m2n)-v(xvm.xdaci.m2p)))
  let vlv[263] = vecmax(abs(v(xvm.xdaci.m2n)-v(xvm.xdaci.ns2)))
  let vlv[264] = vecmax(abs(v(xvm.xdaci.m2p)-v(xvm.xdaci.ns2)))
  let vlv[265] = vecmax(abs(v(xvm.xdaci.m3n)-v(xvm.xdaci.m3p)))
  let vlv[266] = vecmax(abs(v(xvm.xdaci.m3n)-v(xvm.xdaci.ns3)))
  let vlv[267] = vecmax(abs(v(xvm.xdaci.m3p)-v(xvm.xdaci.ns3)))
  let vlv[268] = vecmax(abs(v(xvm.xdaci.m4n)-v(xvm.xdaci.m4p)))
  let vlv[269] = vecmax(abs(v(xvm.xdaci.m4n)-v(xvm.xdaci.ns4)))
  let vlv[270] = vecmax(abs(v(xvm.xdaci.m4p)-v(xvm.xdaci.ns4)))
  let vlv[271] = vecmax(abs(v(xvm.xdaci.nd0)-v(xvm.xdaci.t0b)))
  let vlv[272] = vecmax(abs(v(xvm.xdaci.nd1)-v(xvm.xdaci.t1b)))
  let vlv[273] = vecmax(abs(v(xvm.xdaci.nd2)-v(xvm.xdaci.t2b)))
  let vlv[274] = vecmax(abs(v(xvm.xdaci.nd3)-v(xvm.xdaci.t3b)))
  let vlv[275] = vecmax(abs(v(xvm.xdaci.nn0)-v(xvm.xdaci.pg)))
  let vlv[276] = vecmax(abs(v(xvm.xdaci.nn1)-v(xvm.xdaci.pg)))
  let vlv[277] = vecmax(abs(v(xvm.xdaci.nn2)-v(xvm.xdaci.pg)))
  let vlv[278] = vecmax(abs(v(xvm.xdaci.nn3)-v(xvm.xdaci.pg)))
  let vlv[279] = vecmax(abs(v(xvm.xdacq.bg)-v(xvm.xdacq.ns0)))
  let vlv[280] = vecmax(abs(v(xvm.xdacq.bg)-v(xvm.xdacq.ns1)))
  let vlv[281] = vecmax(abs(v(xvm.xdacq.bg)-v(xvm.xdacq.ns2)))
  let vlv[282] = vecmax(abs(v(xvm.xdacq.bg)-v(xvm.xdacq.ns3)))
  let vlv[283] = vecmax(abs(v(xvm.xdacq.bg)-v(xvm.xdacq.ns4)))
  let vlv[284] = vecmax(abs(v(xvm.xdacq.bg)-v(xvm.xdacq.pg)))
  let vlv[285] = vecmax(abs(v(xvm.xdacq.m0n)-v(xvm.xdacq.m0p)))
  let vlv[286] = vecmax(abs(v(xvm.xdacq.m0n)-v(xvm.xdacq.ns0)))
  let vlv[287] = vecmax(abs(v(xvm.xdacq.m0p)-v(xvm.xdacq.ns0)))
  let vlv[288] = vecmax(abs(v(xvm.xdacq.m1n)-v(xvm.xdacq.m1p)))
  let vlv[289] = vecmax(abs(v(xvm.xdacq.m1n)-v(xvm.xdacq.ns1)))
  let vlv[290] = vecmax(abs(v(xvm.xdacq.m1p)-v(xvm.xdacq.ns1)))
  let vlv[291] = vecmax(abs(v(xvm.xdacq.m2n)-v(xvm.xdacq.m2p)))
  let vlv[292] = vecmax(abs(v(xvm.xdacq.m2n)-v(xvm.xdacq.ns2)))
  let vlv[293] = vecmax(abs(v(xvm.xdacq.m2p)-v(xvm.xdacq.ns2)))
  let vlv[294] = vecmax(abs(v(xvm.xdacq.m3n)-v(xvm.xdacq.m3p)))
  let vlv[295] = vecmax(abs(v(xvm.xdacq.m3n)-v(xvm.xdacq.ns3)))
  let vlv[296] = vecmax(abs(v(xvm.xdacq.m3p)-v(xvm.xdacq.ns3)))
  let vlv[297] = vecmax(abs(v(xvm.xdacq.m4n)-v(xvm.xdacq.m4p)))
  let vlv[298] = vecmax(abs(v(xvm.xdacq.m4n)-v(xvm.xdacq.ns4)))
  let vlv[299] = vecmax(abs(v(xvm.xdacq.m4p)-v(xvm.xdacq.ns4)))
  let vlv[300] = vecmax(abs(v(xvm.xdacq.nd0)-v(xvm.xdacq.t0b)))
  let vlv[301] = vecmax(abs(v(xvm.xdacq.nd1)-v(xvm.xdacq.t1b)))
  let vlv[302] = vecmax(abs(v(xvm.xdacq.nd2)-v(xvm.xdacq.t2b)))
  let vlv[303] = vecmax(abs(v(xvm.xdacq.nd3)-v(xvm.xdacq.t3b)))
  let vlv[304] = vecmax(abs(v(xvm.xdacq.nn0)-v(xvm.xdacq.pg)))
  let vlv[305] = vecmax(abs(v(xvm.xdacq.nn1)-v(xvm.xdacq.pg)))
  let vlv[306] = vecmax(abs(v(xvm.xdacq.nn2)-v(xvm.xdacq.pg)))
  let vlv[307] = vecmax(abs(v(xvm.xdacq.nn3)-v(xvm.xdacq.pg)))
  let vlv[308] = vecmax(abs(v(xvm.xsigni.en)-v(xvm.xsigni.ns)))
  let vlv[309] = vecmax(abs(v(xvm.xsigni.en)-v(xvm.xsigni.sgnb)))
  let vlv[310] = vecmax(abs(v(xvm.xsigni.ep)-v(xvm.xsigni.ns)))
  let vlv[311] = vecmax(abs(v(xvm.xsigni.ep)-v(xvm.xsigni.sgnd)))
  let vlv[312] = vecmax(abs(v(xvm.xsigni.ns)-v(xvm.xsigni.sgnb)))
  let vlv[313] = vecmax(abs(v(xvm.xsigni.ns)-v(xvm.xsigni.sgnd)))
  let vlv[314] = vecmax(abs(v(xvm.xsigni.sgnb)-v(xvm.xsigni.sgnd)))
  let vlv[315] = vecmax(abs(v(xvm.xsignq.en)-v(xvm.xsignq.ns)))
  let vlv[316] = vecmax(abs(v(xvm.xsignq.en)-v(xvm.xsignq.sgnb)))
  let vlv[317] = vecmax(abs(v(xvm.xsignq.ep)-v(xvm.xsignq.ns)))
  let vlv[318] = vecmax(abs(v(xvm.xsignq.ep)-v(xvm.xsignq.sgnd)))
  let vlv[319] = vecmax(abs(v(xvm.xsignq.ns)-v(xvm.xsignq.sgnb)))
  let vlv[320] = vecmax(abs(v(xvm.xsignq.ns)-v(xvm.xsignq.sgnd)))
  let vlv[321] = vecmax(abs(v(xvm.xsignq.sgnb)-v(xvm.xsignq.sgnd)))
  let x = vecmax(vce)
  echo "stress_vce_max_v_$tc = $&x"
  let n = 0
  while n < length(vce)
    if vce[n] eq x
      echo "stress_vce_max_index_$tc = $&n"
    end
    let n = n + 1
  end
  let x = vecmax(vlv)
  echo "stress_lv_max_v_$tc = $&x"
  destroy all
  setplot const
end
.endc
.end
