Calibration detector and comparator, 0.2 dB decisions at 40 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_bias.sp
.include ../../circuits/rot_det.sp
.include ../../circuits/rot_cmp.sp
.option method=gear reltol=1e-4
.temp 27

.param vsup=2.5 vlogic=1.2
.param itone=0.69m                              ; cell current for about 80 mV peak a side
.param up=1.023293 down=0.977237                ; 0.2 dB up and down in power
.csparam up=up
.csparam down=down

* SUPPLIES
* The bias block has its own sources so the detector and comparator currents read apart.
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}
vddb vddb 0 {vsup}
vdddb vdddb 0 {vlogic}
vddt vddt 0 {vsup}
ib vddb ibias 100u
xbias ibias iref_i iref_q vptat vddb vdddb 0 rot_bias
vdaci iref_i 0 0.6
vdacq iref_q 0 0.6

* OUTPUT TANK AND LOAD
* 55 pH with Q 12 against 1 kohm differential and 100 fF a side, trimmed to 40 GHz.
lp vddt outp 55p
ln vddt outn 55p
rlp vddt outp 166
rln vddt outn 166
rdiff outp outn 1k
cldp outp 0 100f
cldn outn 0 100f
ctp outp 0 180f
ctn outn 0 180f

* TONE
* env is the tone amplitude relative to level A.
venv env 0 pwl(0 0 16n 0 16.02n 1 20n 1 20.02n 0 24n 0 24.02n 1 28n 1 28.02n {up} 32n {up} 32.02n 1
+ 36n 1 36.02n {down} 44n {down} 44.02n 1 48n 1 48.02n {up} 52n {up} 52.02n 1 68n 1)
btp vddt outp i=itone*v(env)*sin(2*pi*40e9*time)
btn vddt outn i=-itone*v(env)*sin(2*pi*40e9*time)

* CONTROLS
ven det_en 0 pwl(0 0 0.5n 0 0.52n {vlogic} 56n {vlogic} 56.02n 0)
vsmp sample 0 pwl(0 0 9n 0 9.02n {vlogic} 15n {vlogic} 15.02n 0 24.2n 0 24.22n {vlogic} 27n {vlogic} 27.02n 0
+ 32.2n 0 32.22n {vlogic} 35n {vlogic} 35.02n 0 40.2n 0 40.22n {vlogic} 43n {vlogic} 43.02n 0
+ 48.2n 0 48.22n {vlogic} 51n {vlogic} 51.02n 0)
vstb strobe 0 pulse(0 {vlogic} 19n 20p 20p 0.98n 4n)
vrng rng 0 0
vrchk rchk 0 0
vchk chk 0 pwl(0 0 15.5n 0 15.52n {vlogic} 24n {vlogic} 24.02n 0)

* BLOCKS
xdet outp outn det_en rng vdet vref vdd vddd 0 vptat rot_det
xcmp vdet vref sample strobe chk rchk det_en cmp vdd vddd 0 rot_cmp

.save v(outp) v(outn) v(vdet) v(vref) v(cmp) v(xcmp.h) v(xcmp.r) v(xcmp.pa) v(xcmp.pb) v(env)
+ v(xdet.x) v(xdet.y) v(xdet.e) v(xdet.vbs) v(xdet.vtail) v(xcmp.vbc)
+ v(sample) v(strobe) v(chk) v(det_en) i(vdd) i(vddd) i(vddb) i(vdddb)

.control
tran 1p 62n 0 1p
meas tran amp_pp pp v(outp) from=18n to=20n
let amp_peak_mv = amp_pp/2*1000
print amp_peak_mv

* LEVELS, VREF MINUS VDET AVERAGED OVER THE LAST HALF NANOSECOND OF A SLOT
let dlev = v(vref) - v(vdet)
let dcmp = v(xcmp.r) - v(xcmp.h)
meas tran lvl_off avg dlev from=15.5n to=16n
meas tran lvl_a avg dlev from=27.5n to=28n
meas tran lvl_up avg dlev from=31.5n to=32n
meas tran lvl_down avg dlev from=39.5n to=40n
meas tran vdet_a avg v(vdet) from=27.5n to=28n
meas tran vdet_up avg v(vdet) from=31.5n to=32n
let det_signal_mv = (lvl_a - lvl_off)*1000
let det_step_mv = (lvl_up - lvl_a)*1000
let det_step_down_mv = (lvl_a - lvl_down)*1000
let vdet_step_mv = (vdet_a - vdet_up)*1000
print det_signal_mv det_step_mv det_step_down_mv vdet_step_mv

* MARGINS AT THE PREAMPLIFIER INPUT, R MINUS H JUST BEFORE EACH STROBE
meas tran m_chk_on find dcmp at=18.99n
meas tran m_chk_off find dcmp at=22.99n
meas tran m_up find dcmp at=30.99n
meas tran m_down find dcmp at=38.99n
meas tran m_up2 find dcmp at=46.99n
meas tran m_down2 find dcmp at=54.99n
let margin_chk_on_mv = m_chk_on*1000
let margin_chk_off_mv = m_chk_off*1000
let margin_up_mv = m_up*1000
let margin_down_mv = m_down*1000
let margin_up2_mv = m_up2*1000
let margin_down2_mv = m_down2*1000
print margin_chk_on_mv margin_chk_off_mv margin_up_mv margin_down_mv margin_up2_mv margin_down2_mv

* DECISIONS, READ NEAR THE END OF EACH STROBE CYCLE
meas tran c1 find v(cmp) at=22.5n
meas tran c2 find v(cmp) at=26.5n
meas tran c3 find v(cmp) at=34.5n
meas tran c4 find v(cmp) at=42.5n
meas tran c5 find v(cmp) at=50.5n
meas tran c6 find v(cmp) at=58.5n
let chk_tone = floor(c1/1.2 + 0.5)
let chk_quiet = floor(c2/1.2 + 0.5)
let step_up = floor(c3/1.2 + 0.5)
let step_down = floor(c4/1.2 + 0.5)
let step_up_held_down = floor(c5/1.2 + 0.5)
let step_down_held_up = floor(c6/1.2 + 0.5)
let correct = chk_tone*(1 - chk_quiet)*step_up*(1 - step_down)*step_up_held_down*(1 - step_down_held_up)
print chk_tone chk_quiet step_up step_down step_up_held_down step_down_held_up correct

* CURRENTS OF DETECTOR AND COMPARATOR
meas tran i_vdd_on avg i(vdd) from=53n to=55n
meas tran i_vddd_on avg i(vddd) from=53n to=55n
meas tran i_vdd_off avg i(vdd) from=60n to=62n
meas tran i_vddd_off avg i(vddd) from=60n to=62n
meas tran i_bias_vdd avg i(vddb) from=53n to=55n
meas tran i_bias_vddd avg i(vdddb) from=53n to=55n
let idd_on_ua = -i_vdd_on*1e6
let iddd_on_ua = -i_vddd_on*1e6
let idd_off_ua = -i_vdd_off*1e6
let iddd_off_ua = -i_vddd_off*1e6
let ibias_vdd_ua = -i_bias_vdd*1e6
let ibias_vddd_ua = -i_bias_vddd*1e6
print idd_on_ua iddd_on_ua idd_off_ua iddd_off_ua ibias_vdd_ua ibias_vddd_ua
write detcmp.raw v(xdet.x) v(xdet.y) v(xdet.e) v(xdet.vbs) v(xdet.vtail) v(xcmp.vbc) v(outp) v(vdet) v(vref) v(cmp) v(xcmp.h) v(xcmp.r) v(xcmp.pa) v(xcmp.pb) v(sample) v(strobe) v(chk) v(env)
.endc
.end
