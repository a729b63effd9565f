Input buffer and polyphase filter bench
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_inbuf.sp
.include ../../circuits/rot_ppf.sp
.option method=gear reltol=1e-4
.temp 27
.param vsup=2.5 vlogic=1.2

* SUPPLIES
vdd vdd 0 {vsup}
vbl vbl 0 1.45

* VBN REFERENCE
ibn vdd vbn 100u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=0.5u l=5u

* SOURCE
* The AC input vs drives one side only so that .noise sees a single source. The circuit is
* symmetric, so differential figures are taken from differential voltages and currents.
* The two sine halves give 0 dBm available (0.894 V peak EMF) as a pure differential signal.
vs sp sm dc 0 ac 1 sin(0 0.447 40g)
vsb sm sn dc 0 sin(0 0.447 40g)
vcm sm 0 dc 0 ac 0
rsp sp inp 50
rsn sn inn 50

* DEVICE UNDER TEST
xbuf inp inn fp fn vdd 0 vbn rot_inbuf
xppf fp fn ip in qp qn vbl 0 rot_ppf

* GILBERT INPUT STAND-INS
vcol col 0 1.6
xqip col ip eip 0 npn13G2 Nx=9
xqin col in ein 0 npn13G2 Nx=9
xreip eip ti 0 rppd w=14.8u l=0.5u          ; gm*RE near 1.3 at 2.5 mA
xrein ein ti 0 rppd w=14.8u l=0.5u
iti ti 0 5m
xqqp col qp eqp 0 npn13G2 Nx=9
xqqn col qn eqn 0 npn13G2 Nx=9
xreqp eqp tq 0 rppd w=14.8u l=0.5u
xreqn eqn tq 0 rppd w=14.8u l=0.5u
itq tq 0 5m

* Without these the first iterations hit a thermal NaN in the HBT model
.nodeset v(ti)=0.55 v(tq)=0.55 v(ip)=1.43 v(in)=1.43 v(qp)=1.43 v(qn)=1.43
.nodeset v(vbn)=1.06 v(xbuf.bias)=2.15 v(xbuf.mid)=1.35 v(xbuf.low)=0.78 v(xbuf.bp)=2.13 v(xbuf.bn)=2.13
.nodeset v(xbuf.ep)=1.29 v(xbuf.en)=1.29 v(xbuf.cp)=2.38 v(xbuf.cn)=2.38 v(xbuf.vbs)=1.055 v(xbuf.drive)=1.85

.control
* OPERATING POINT
op
let supply_ma = -i(vdd)*1e3
let ef_ma = @q.xbuf.xqfp.qnpn13g2[ic]*1e3
let sink_ma = @q.xbuf.xqsp.qnpn13g2[ic]*1e3
let ef_collector_drop = v(vdd)-v(xbuf.cp)
let ef_emitter = v(xbuf.ep)
let sink_emitter = v(xbuf.sp)
let vbs_offset_mv = (v(xbuf.vbs)-v(vbn))*1e3
let filter_dc = v(ip)
print supply_ma ef_ma sink_ma ef_collector_drop ef_emitter sink_emitter vbs_offset_mv filter_dc

* GAIN AND QUADRATURE
ac lin 3 37e9 43e9
let gain_i = db((v(ip)-v(in))/(v(inp)-v(inn)))
let gain_q = db((v(qp)-v(qn))/(v(inp)-v(inn)))
let gain_buffer = db((v(fp)-v(fn))/(v(inp)-v(inn)))
let gain_filter = db((v(ip)-v(in))/(v(fp)-v(fn)))
let imbalance = db((v(qp)-v(qn))/(v(ip)-v(in)))
let phase_error = 180/pi*cph((v(qp)-v(qn))/(v(ip)-v(in)))+90
meas ac gain_i_40g find gain_i at=40e9
meas ac gain_q_40g find gain_q at=40e9
meas ac gain_buffer_40g find gain_buffer at=40e9
meas ac gain_filter_40g find gain_filter at=40e9
meas ac imbalance_37g find imbalance at=37e9
meas ac imbalance_40g find imbalance at=40e9
meas ac imbalance_43g find imbalance at=43e9
meas ac phase_error_37g find phase_error at=37e9
meas ac phase_error_40g find phase_error at=40e9
meas ac phase_error_43g find phase_error at=43e9

* INPUT IMPEDANCE
ac dec 50 1e9 100e9
let ip_pin = (v(sp)-v(inp))/50
let in_pin = (v(sn)-v(inn))/50
let rin = real((v(inp)-v(inn))/((ip_pin-in_pin)/2))
meas ac rin_min min rin from=1e9 to=100e9
meas ac rin_min_freq min_at rin from=1e9 to=100e9
meas ac rin_40g find rin at=40e9

* COMMON-MODE INPUT IMPEDANCE, BOTH PINS TOGETHER
alter vs ac=0
alter vcm ac=1
ac dec 50 1e9 100e9
let rin_cm = real(v(inp)/((v(sp)-v(inp))/50+(v(sn)-v(inn))/50))
meas ac rin_cm_min min rin_cm from=1e9 to=100e9
alter vs ac=1
alter vcm ac=0

* NOISE
noise v(ip,in) vs lin 1 40e9 40e9 1

let total = onoise_spectrum^2
let source = onoise_rsp^2 + onoise_rsn^2
let follower = onoise_q.xbuf.xqfp.qnpn13g2^2 + onoise_q.xbuf.xqfn.qnpn13g2^2
let stopper = onoise_n.xbuf.xrstp.nr1^2 + onoise_n.xbuf.xrstn.nr1^2
let bias_feed = onoise_n.xbuf.xrbp.nr1^2 + onoise_n.xbuf.xrbn.nr1^2
let sinks = onoise_q.xbuf.xqsp.qnpn13g2^2 + onoise_q.xbuf.xqsn.qnpn13g2^2 + onoise_n.xbuf.xrsp.nr1^2 + onoise_n.xbuf.xrsn.nr1^2
let filter_r = onoise_n.xppf.xr1a.nr1^2 + onoise_n.xppf.xr1b.nr1^2 + onoise_n.xppf.xr1c.nr1^2 + onoise_n.xppf.xr1d.nr1^2
let filter_r = filter_r + onoise_n.xppf.xr2a.nr1^2 + onoise_n.xppf.xr2b.nr1^2 + onoise_n.xppf.xr2c.nr1^2 + onoise_n.xppf.xr2d.nr1^2
let base_coils = onoise_r.xppf.rla^2 + onoise_r.xppf.rlb^2 + onoise_r.xppf.rlc^2 + onoise_r.xppf.rld^2
let stand_in = onoise_q.xqip.qnpn13g2^2 + onoise_q.xqin.qnpn13g2^2 + onoise_q.xqqp.qnpn13g2^2 + onoise_q.xqqn.qnpn13g2^2
let noise_figure_db = 10*log10(total/source)
let input_noise_nv = inoise_spectrum*1e9
let pct_source = 100*source/total
let pct_follower = 100*follower/total
let pct_stopper = 100*stopper/total
let pct_bias_feed = 100*bias_feed/total
let pct_sinks = 100*sinks/total
let pct_filter_r = 100*filter_r/total
let pct_base_coils = 100*base_coils/total
let pct_stand_in = 100*stand_in/total
let pct_rest = 100 - pct_source - pct_follower - pct_stopper - pct_bias_feed - pct_sinks - pct_filter_r - pct_base_coils - pct_stand_in
print noise_figure_db input_noise_nv
print pct_source pct_follower pct_stopper pct_bias_feed pct_sinks pct_filter_r pct_base_coils pct_stand_in pct_rest

* STRESS AT HIGH SUPPLY
alter vdd dc=2.625
dc temp 27 -40 -67
let vce_follower = v(xbuf.cp)-v(xbuf.ep)
let vce_sink = v(xbuf.ep)-v(xbuf.sp)
meas dc vce_follower_cold find vce_follower at=-40
meas dc vce_sink_cold find vce_sink at=-40
let vce_follower_crest = vce_follower+0.42
meas dc vce_follower_crest_cold find vce_follower_crest at=-40
dc temp 27 85 58
let vce_follower = v(xbuf.cp)-v(xbuf.ep)
let vce_sink = v(xbuf.ep)-v(xbuf.sp)
let vce_follower_crest = vce_follower+0.42
meas dc vce_follower_27c find vce_follower at=27
meas dc vce_sink_27c find vce_sink at=27
meas dc vce_follower_hot find vce_follower at=85
meas dc vce_sink_hot find vce_sink at=85
meas dc vce_follower_crest_hot find vce_follower_crest at=85

* 0 DBM INPUT, 2.625 V, 27 C
tran 0.5p 400p 150p
let vce_follower_tran = v(xbuf.cp)-v(xbuf.ep)
let vce_sink_tran = v(xbuf.ep)-v(xbuf.sp)
meas tran vce_follower_max max vce_follower_tran
meas tran vce_sink_max max vce_sink_tran
meas tran vce_sink_min min vce_sink_tran
meas tran emitter_swing_pp pp v(xbuf.ep)
.endc
.end
