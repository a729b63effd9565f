chain: stage gains, tank, noise and the 64 states of the whole rotator at 40 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_inbuf.sp
.include ../../circuits/rot_ppf.sp
.include ../../circuits/rot_cell.sp
.include ../../circuits/rot_dac.sp
.include ../../circuits/rot_sign.sp
.include ../../circuits/rot_load.sp
.include ../../circuits/rot_bias.sp
.include ../../circuits/rot_det.sp
.include ../../circuits/rot_cmp.sp
.include ../../circuits/rot_vm.sp
.include ../../circuits/rotator.sp
.option method=gear reltol=1e-4
.temp 27
.param vsup=2.5 vlogic=1.2
.nodeset v(ibias)=1.05

* SUPPLIES AND BIAS
vsupply vdd 0 {vsup}
vdigital vddd 0 {vlogic}
ibench vdd ibias 100u

* SOURCE
* The source's own noise is added at 290 K below, so its resistors are noiseless here.
vin d 0 dc 0 ac 1
vcm c 0 dc 0 ac 0
esourcep sp c d 0 0.5
esourcen sn c d 0 -0.5
rsourcep sp inp 50 noisy=0
rsourcen sn inn 50 noisy=0

* NEXT STAGE
rnext outp outn 1k noisy=0
cnextp outp 0 100f
cnextn outn 0 100f

* ROTATOR AT THE I-ONLY STATE, TRIM 1000
xrot inp inn outp outn vdd vddd 0 ibias isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0
+ trim3 trim2 trim1 trim0 det_en sample strobe chk rng rchk cmp rotator
visgn isgn 0 0
vim4 im4 0 {vlogic}
vim3 im3 0 {vlogic}
vim2 im2 0 {vlogic}
vim1 im1 0 {vlogic}
vim0 im0 0 {vlogic}
vqsgn qsgn 0 0
vqm4 qm4 0 0
vqm3 qm3 0 0
vqm2 qm2 0 0
vqm1 qm1 0 0
vqm0 qm0 0 0
vtrim3 trim3 0 {vlogic}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vdet_en det_en 0 0
vsample sample 0 0
vstrobe strobe 0 0
vchk chk 0 0
vrng rng 0 0
vrchk rchk 0 0

* TANK PROBE
* Drives the output only in the tank sweep, so its peak is read from the output impedance.
iprobe outp outn dc 0 ac 0

.control
* Results are gathered in the const plot, and each analysis's own plot is destroyed after use.
let logic = @vdigital[dc]
let step = pi/32

* STAGE GAINS AT THE I-ONLY STATE, TRIM 1000
ac lin 1 40G 40G
let emf = v(sp) - v(sn)
let i_only_pins_db = db((v(inp) - v(inn))/emf)
let i_only_follower_db = db((v(xrot.xinbuf.ep) - v(xrot.xinbuf.en))/emf)
let i_only_filter_in_db = db((v(xrot.bufp) - v(xrot.bufn))/emf)
let i_only_bases_i_db = db((v(xrot.ip) - v(xrot.in))/emf)
let i_only_bases_q_db = db((v(xrot.qp) - v(xrot.qn))/emf)
let i_only_output_db = db((v(outp) - v(outn))/emf)
let quadrature_deg = 180/pi*ph((v(xrot.qp) - v(xrot.qn))/(v(xrot.ip) - v(xrot.in)))
let imbalance_db = db((v(xrot.qp) - v(xrot.qn))/(v(xrot.ip) - v(xrot.in)))
print i_only_pins_db i_only_follower_db i_only_filter_in_db i_only_bases_i_db i_only_bases_q_db i_only_output_db
print quadrature_deg imbalance_db
let level = db((v(outp) - v(outn))/(v(inp) - v(inn)))
set run = $curplot
setplot const
let i_only_level = {$run}.level
destroy $run

* INPUT IMPEDANCE
* Smallest real part from 1 to 100 GHz, differential, then common mode with both pins together
ac dec 50 1G 100G
let current_p = (v(sp) - v(inp))/50
let current_n = (v(sn) - v(inn))/50
let resistance = real(2*(v(inp) - v(inn))/(current_p - current_n))
meas ac re_min min resistance
set run = $curplot
setplot const
let re_zin_diff_ohm = {$run}.re_min
destroy $run
alter vin acmag=0
alter vcm acmag=1
ac dec 50 1G 100G
let current_p = (v(sp) - v(inp))/50
let current_n = (v(sn) - v(inn))/50
let resistance = real((v(inp) + v(inn))/2/(current_p + current_n))
meas ac re_min min resistance
set run = $curplot
setplot const
let re_zin_cm_ohm = {$run}.re_min
destroy $run
alter vcm acmag=0
alter vin acmag=1
print re_zin_diff_ohm re_zin_cm_ohm

* TANK
ac lin 201 30G 50G
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
meas ac gain_peak max_at gain from=30G to=50G
let gain_peak_ghz = gain_peak/1e9
print gain_peak_ghz
alter vin acmag=0
alter iprobe acmag=1
ac lin 201 30G 50G
let zout = abs(v(outp) - v(outn))
meas ac tank_peak max_at zout from=30G to=50G
alter iprobe acmag=0
alter vin acmag=1
let tank_peak_ghz = tank_peak/1e9
print tank_peak_ghz

* TRIM BY I AND Q LEVELS
* The calibration balances the Q-only level against the I-only level, so the code nearest in level
* stands in for the one it finds. Comparisons use lt and gt, since ngspice reads < and > in a let
* as redirection.
setplot const
alter vim4 dc=0
alter vim3 dc=0
alter vim2 dc=0
alter vim1 dc=0
alter vim0 dc=0
alter vqm4 dc=$&logic
alter vqm3 dc=$&logic
alter vqm2 dc=$&logic
alter vqm1 dc=$&logic
alter vqm0 dc=$&logic
let trim_best = 8
let trim_miss = 100
let trim_low = 0
let trim_high = 0
let code = 0
while code lt 16
  let level = logic*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc=$&level
  let level = logic*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc=$&level
  let level = logic*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc=$&level
  let level = logic*(code - 2*floor(code/2))
  alter vtrim0 dc=$&level
  ac lin 1 40G 40G
  let level = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  set run = $curplot
  setplot const
  let q_level = {$run}.level
  destroy $run
  let miss = abs(q_level - i_only_level)
  if miss lt trim_miss
    let trim_miss = miss
    let trim_best = code
  end
  if code = 0
    let trim_low = q_level
  end
  if code = 15
    let trim_high = q_level
  end
  let code = code + 1
end
let trim_range_low_db = trim_low - i_only_level
let trim_range_high_db = trim_high - i_only_level
let trim_step_db = (trim_high - trim_low)/15
print trim_best trim_miss trim_range_low_db trim_range_high_db trim_step_db

* 64 STATES AT TRIM 1000 AND AT THE CHOSEN CODE
let codes = vector(2)
let codes[0] = 8
let codes[1] = trim_best
let gain_re = vector(128)
let gain_im = vector(128)
let pass = 0
while pass lt 2
  let code = codes[pass]
  let level = logic*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc=$&level
  let level = logic*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc=$&level
  let level = logic*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc=$&level
  let level = logic*(code - 2*floor(code/2))
  alter vtrim0 dc=$&level
  let k = 0
  while k lt 64
    let word = floor(31*cos(k*step) + 0.5)
    let level = logic*(word lt 0)
    alter visgn dc=$&level
    let word = abs(word)
    let level = logic*(floor(word/16) - 2*floor(word/32))
    alter vim4 dc=$&level
    let level = logic*(floor(word/8) - 2*floor(word/16))
    alter vim3 dc=$&level
    let level = logic*(floor(word/4) - 2*floor(word/8))
    alter vim2 dc=$&level
    let level = logic*(floor(word/2) - 2*floor(word/4))
    alter vim1 dc=$&level
    let level = logic*(word - 2*floor(word/2))
    alter vim0 dc=$&level
    let word = floor(31*sin(k*step) + 0.5)
    let level = logic*(word lt 0)
    alter vqsgn dc=$&level
    let word = abs(word)
    let level = logic*(floor(word/16) - 2*floor(word/32))
    alter vqm4 dc=$&level
    let level = logic*(floor(word/8) - 2*floor(word/16))
    alter vqm3 dc=$&level
    let level = logic*(floor(word/4) - 2*floor(word/8))
    alter vqm2 dc=$&level
    let level = logic*(floor(word/2) - 2*floor(word/4))
    alter vqm1 dc=$&level
    let level = logic*(word - 2*floor(word/2))
    alter vqm0 dc=$&level
    ac lin 1 40G 40G
    let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
    set run = $curplot
    setplot const
    let index = 64*pass + k
    let gain_re[index] = real({$run}.gain)
    let gain_im[index] = imag({$run}.gain)
    destroy $run
    let k = k + 1
  end
  let pass = pass + 1
end

* ERRORS AGAINST THE IDEAL PROGRESSION
* Mean gain and reference phase are removed, as in the states bench.
let state = vector(64)
let pass = 0
while pass lt 2
  let first = 64*pass
  let last = 64*pass + 63
  let gains = gain_re[first,last] + j(gain_im[first,last])
  let turned = gains*exp(j(state*step))
  let reference = mean(turned/abs(turned))
  let phase = ph(turned/reference)
  let phase = phase - mean(phase)
  let gain_db = db(gains)
  let spread = gain_db - mean(gain_db)
  if pass = 0
    let rms_phase_1000_deg = 180/pi*sqrt(mean(phase^2))
    let rms_gain_1000_db = sqrt(mean(spread^2))
    let gain_avg_1000_db = mean(gain_db)
  else
    let rms_phase_trim_deg = 180/pi*sqrt(mean(phase^2))
    let rms_gain_trim_db = sqrt(mean(spread^2))
    let gain_avg_trim_db = mean(gain_db)
    let highest = 0
    let k = 0
    while k lt 64
      if gain_db[k] gt gain_db[highest]
        let highest = k
      end
      let k = k + 1
    end
  end
  let pass = pass + 1
end
print rms_phase_1000_deg rms_gain_1000_db gain_avg_1000_db
print rms_phase_trim_deg rms_gain_trim_db gain_avg_trim_db highest

* HIGHEST-GAIN STATE AT THE CHOSEN CODE
let k = highest
let word = floor(31*cos(k*step) + 0.5)
let level = logic*(word lt 0)
alter visgn dc=$&level
let word = abs(word)
let level = logic*(floor(word/16) - 2*floor(word/32))
alter vim4 dc=$&level
let level = logic*(floor(word/8) - 2*floor(word/16))
alter vim3 dc=$&level
let level = logic*(floor(word/4) - 2*floor(word/8))
alter vim2 dc=$&level
let level = logic*(floor(word/2) - 2*floor(word/4))
alter vim1 dc=$&level
let level = logic*(word - 2*floor(word/2))
alter vim0 dc=$&level
let word = floor(31*sin(k*step) + 0.5)
let level = logic*(word lt 0)
alter vqsgn dc=$&level
let word = abs(word)
let level = logic*(floor(word/16) - 2*floor(word/32))
alter vqm4 dc=$&level
let level = logic*(floor(word/8) - 2*floor(word/16))
alter vqm3 dc=$&level
let level = logic*(floor(word/4) - 2*floor(word/8))
alter vqm2 dc=$&level
let level = logic*(floor(word/2) - 2*floor(word/4))
alter vqm1 dc=$&level
let level = logic*(word - 2*floor(word/2))
alter vqm0 dc=$&level
ac lin 1 40G 40G
let emf = v(sp) - v(sn)
let high_pins_db = db((v(inp) - v(inn))/emf)
let high_follower_db = db((v(xrot.xinbuf.ep) - v(xrot.xinbuf.en))/emf)
let high_filter_in_db = db((v(xrot.bufp) - v(xrot.bufn))/emf)
let high_bases_i_db = db((v(xrot.ip) - v(xrot.in))/emf)
let high_bases_q_db = db((v(xrot.qp) - v(xrot.qn))/emf)
let high_output_db = db((v(outp) - v(outn))/emf)
print high_pins_db high_follower_db high_filter_in_db high_bases_i_db high_bases_q_db high_output_db

* NOISE AT THE HIGHEST-GAIN STATE
noise v(outp,outn) vin lin 1 40G 40G 1
let total = onoise_spectrum^2
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
print nf_db

* NOISE SHARES, DEVICE TOTALS ONLY
* An npn13G2 counts with its substrate and thermal resistors, a cap_cmim with its series resistor.
let inbuf = 0
foreach dev xqfp xqfn xqsp xqsn xqba xqbb xqbo xqda xqd1 xqd2
  let inbuf = inbuf + onoise_q.xrot.xinbuf.{$dev}.qnpn13g2^2 + onoise_r.xrot.xinbuf.{$dev}.rsub^2 + onoise_r.xrot.xinbuf.{$dev}.rt^2
end
foreach dev xrstp xrstn xrb1 xrb2 xrbp xrbn xrcp xrcn xrca xrcb xrbt xrbk xrco xrbo xrsp xrsn
  let inbuf = inbuf + onoise_n.xrot.xinbuf.{$dev}.nr1^2
end
foreach dev xcip xcin xcb xccp xccn xcdrive xcvbs xcop xcon
  let inbuf = inbuf + onoise_r.xrot.xinbuf.{$dev}.r1^2
end

let filter = 0
foreach dev xr1a xr1b xr1c xr1d xr2a xr2b xr2c xr2d
  let filter = filter + onoise_n.xrot.xppf.{$dev}.nr1^2
end
foreach dev xc1a xc1b xc1c xc1d xc2a xc2b xc2c xc2d
  let filter = filter + onoise_r.xrot.xppf.{$dev}.r1^2
end
let filter_coils = onoise_r.xrot.xppf.rla^2 + onoise_r.xrot.xppf.rlb^2 + onoise_r.xrot.xppf.rlc^2 + onoise_r.xrot.xppf.rld^2
let filter = filter + filter_coils

let tank = onoise_r.xrot.xload.rp^2 + onoise_r.xrot.xload.rn^2 + onoise_r.xrot.xload.xct.r1^2

let vm_bias = 0
foreach dev xqb xqc xqs xqfix
  let vm_bias = vm_bias + onoise_q.xrot.xvm.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.{$dev}.rsub^2 + onoise_r.xrot.xvm.{$dev}.rt^2
end
foreach dev xrb1 xrb2 xrc1 xrc2 xru xrcs xra xrfix
  let vm_bias = vm_bias + onoise_n.xrot.xvm.{$dev}.nr1^2
end
foreach dev xcb xcc xcra
  let vm_bias = vm_bias + onoise_r.xrot.xvm.{$dev}.r1^2
end

let pairs_i = 0
let pairs_q = 0
foreach dev xq4p xq4n xq3p xq3n xq2p xq2n xq1p xq1n xq0p xq0n
  let pairs_i = pairs_i + onoise_q.xrot.xvm.xcelli.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rt^2
  let pairs_q = pairs_q + onoise_q.xrot.xvm.xcellq.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rt^2
end
let degeneration_i = 0
let degeneration_q = 0
foreach dev xr4p xr4n xr3p xr3n xr2p xr2n xr1p xr1n xr0p xr0n
  let degeneration_i = degeneration_i + onoise_n.xrot.xvm.xcelli.{$dev}.nr1^2
  let degeneration_q = degeneration_q + onoise_n.xrot.xvm.xcellq.{$dev}.nr1^2
end
let bleed_i = 0
let bleed_q = 0
foreach dev xb4 xb3 xb2 xb1 xb0
  let bleed_i = bleed_i + onoise_q.xrot.xvm.xcelli.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rt^2
  let bleed_q = bleed_q + onoise_q.xrot.xvm.xcellq.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rt^2
end
foreach dev xf4 xf3 xf2 xf1 xf0
  let bleed_i = bleed_i + onoise_n.xrot.xvm.xcelli.{$dev}.nr1^2
  let bleed_q = bleed_q + onoise_n.xrot.xvm.xcellq.{$dev}.nr1^2
end
let bleed_i = bleed_i + onoise_r.xrot.xvm.xcelli.xcbb.r1^2
let bleed_q = bleed_q + onoise_r.xrot.xvm.xcellq.xcbb.r1^2
let quad_i = 0
let quad_q = 0
foreach dev xqa1 xqa2 xqb1 xqb2
  let quad_i = quad_i + onoise_q.xrot.xvm.xcelli.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rt^2
  let quad_q = quad_q + onoise_q.xrot.xvm.xcellq.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rt^2
end
let cascode_i = 0
let cascode_q = 0
foreach dev xc4 xc3 xc2 xc1 xc0
  let cascode_i = cascode_i + onoise_q.xrot.xvm.xcelli.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcelli.{$dev}.rt^2
  let cascode_q = cascode_q + onoise_q.xrot.xvm.xcellq.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rsub^2 + onoise_r.xrot.xvm.xcellq.{$dev}.rt^2
end
let cell_caps_i = 0
let cell_caps_q = 0
foreach dev xnp xnn xdp xdn
  let cell_caps_i = cell_caps_i + onoise_r.xrot.xvm.xcelli.{$dev}.r1^2
  let cell_caps_q = cell_caps_q + onoise_r.xrot.xvm.xcellq.{$dev}.r1^2
end

* The switch drivers of the DACs sit at DC and fall into the rest.
let dac_i = onoise_n.xrot.xvm.xdaci.xmp1.nsg13_lv_pmos^2 + onoise_n.xrot.xvm.xdaci.xmp2.nsg13_lv_pmos^2
let dac_q = onoise_n.xrot.xvm.xdacq.xmp1.nsg13_lv_pmos^2 + onoise_n.xrot.xvm.xdacq.xmp2.nsg13_lv_pmos^2
foreach dev xmd xmd0 xmd1 xmd2 xmd3 xsd0 xsd1 xsd2 xsd3 xmn xmn0 xmn1 xmn2 xmn3 xsn0 xsn1 xsn2 xsn3 xmm xs4 xs3 xs2 xs1 xs0 xst4 xsb4 xst3 xsb3 xst2 xsb2 xst1 xsb1 xst0 xsb0 xk4t xk4b xk3t xk3b xk2t xk2b xk1t xk1b xk0t xk0b
  let dac_i = dac_i + onoise_n.xrot.xvm.xdaci.{$dev}.nsg13_lv_nmos^2
  let dac_q = dac_q + onoise_n.xrot.xvm.xdacq.{$dev}.nsg13_lv_nmos^2
end

let sign_i = onoise_n.xrot.xvm.xsigni.xmsp.nsg13_lv_nmos^2 + onoise_n.xrot.xvm.xsigni.xmsn.nsg13_lv_nmos^2
let sign_q = onoise_n.xrot.xvm.xsignq.xmsp.nsg13_lv_nmos^2 + onoise_n.xrot.xvm.xsignq.xmsn.nsg13_lv_nmos^2
foreach dev xqcp xqcn xqkp xqkn xqs xd1 xd2
  let sign_i = sign_i + onoise_q.xrot.xvm.xsigni.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xsigni.{$dev}.rsub^2 + onoise_r.xrot.xvm.xsigni.{$dev}.rt^2
  let sign_q = sign_q + onoise_q.xrot.xvm.xsignq.{$dev}.qnpn13g2^2 + onoise_r.xrot.xvm.xsignq.{$dev}.rsub^2 + onoise_r.xrot.xvm.xsignq.{$dev}.rt^2
end
foreach dev xrlp xrln xrkp xrkn xrqs xrs xrf xrd
  let sign_i = sign_i + onoise_n.xrot.xvm.xsigni.{$dev}.nr1^2
  let sign_q = sign_q + onoise_n.xrot.xvm.xsignq.{$dev}.nr1^2
end
foreach dev xkep xken
  let sign_i = sign_i + onoise_r.xrot.xvm.xsigni.{$dev}.r1^2
  let sign_q = sign_q + onoise_r.xrot.xvm.xsignq.{$dev}.r1^2
end

let cell_i = pairs_i + degeneration_i + bleed_i + quad_i + cascode_i + cell_caps_i
let cell_q = pairs_q + degeneration_q + bleed_q + quad_q + cascode_q + cell_caps_q
let pct_inbuf = 100*inbuf/total
let pct_filter = 100*filter/total
let pct_cell_i = 100*cell_i/total
let pct_cell_q = 100*cell_q/total
let pct_dac_i = 100*dac_i/total
let pct_dac_q = 100*dac_q/total
let pct_sign = 100*(sign_i + sign_q)/total
let pct_vm_bias = 100*vm_bias/total
let pct_tank = 100*tank/total
let pct_rest = 100 - pct_inbuf - pct_filter - pct_cell_i - pct_cell_q - pct_dac_i - pct_dac_q - pct_sign - pct_vm_bias - pct_tank
print pct_inbuf pct_filter pct_cell_i pct_cell_q pct_dac_i pct_dac_q pct_sign pct_vm_bias pct_tank pct_rest

* INSIDE THE CELLS
let pct_pairs_i = 100*pairs_i/total
let pct_pairs_q = 100*pairs_q/total
let pct_degeneration_i = 100*degeneration_i/total
let pct_degeneration_q = 100*degeneration_q/total
let pct_bleed_i = 100*bleed_i/total
let pct_bleed_q = 100*bleed_q/total
let pct_quad_i = 100*quad_i/total
let pct_quad_q = 100*quad_q/total
let pct_cascode_i = 100*cascode_i/total
let pct_cascode_q = 100*cascode_q/total
print pct_pairs_i pct_pairs_q pct_degeneration_i pct_degeneration_q pct_bleed_i pct_bleed_q
print pct_quad_i pct_quad_q pct_cascode_i pct_cascode_q

* QUAD, BLEED, PAIR AND DEGENERATION NOISE
* Referred to the source (dB over its 290 K noise) and as output densities in nV per root Hz
let kt4r = 4*1.380649e-23*290*100
let gain2 = total/inoise_spectrum^2
let quad_bleed_db = 10*log10((quad_i + quad_q + bleed_i + bleed_q)/gain2/kt4r)
let pairs_db = 10*log10((pairs_i + pairs_q)/gain2/kt4r)
let degeneration_db = 10*log10((degeneration_i + degeneration_q)/gain2/kt4r)
let output_noise_nv = 1e9*sqrt(total)
let quad_bleed_out_nv = 1e9*sqrt(quad_i + quad_q + bleed_i + bleed_q)
let pct_filter_coils = 100*filter_coils/total
print quad_bleed_db pairs_db degeneration_db pct_filter_coils output_noise_nv quad_bleed_out_nv
.endc
.end
