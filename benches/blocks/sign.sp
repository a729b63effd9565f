Sign shifter bench: gate and drain excursions and switching time after sign changes
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_sign.sp
.temp 27
.param vsup=2.5 vlogic=1.2
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}
ibn vdd vbn 100u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=0.5u l=5u
xcbn vbn 0 cap_cmim w=36u l=36u

* QUAD BASE LOAD
* The cell's decoupling capacitors and four quad bases a side
xdp sgnp vdd cap_cmim w=20u l=20u
xdn sgnn vdd cap_cmim w=20u l=20u
vcol col 0 2.5
xqa sgnp_c sgnp e1 0 npn13G2 Nx=4
xqb sgnn_c sgnn e2 0 npn13G2 Nx=4
rqa sgnp_c vdd 1
rqb sgnn_c vdd 1
iqa e1 0 2.5m
iqb e2 0 2.5m

* SIGN CHANGES WITH THE CONTROLLER'S 20 PS EDGES
vsgn sgn 0 pwl(0 0 2n 0 2.02n {vlogic} 6n {vlogic} 6.02n 0 10n 0)
xs sgn sgnp sgnn vdd vddd 0 vbn rot_sign

.control
tran 1p 10n
meas tran gate_b_max max v(xs.sgnb)
meas tran gate_b_min min v(xs.sgnb)
meas tran gate_d_max max v(xs.sgnd)
meas tran gate_d_min min v(xs.sgnd)
meas tran drain_p_max max v(xs.ep)
meas tran drain_n_max max v(xs.en)
let split = v(sgnp) - v(sgnn)
meas tran t_first when split=0 cross=1
meas tran t_second when split=0 cross=2
let switch_first_ns = (t_first - 2n) * 1e9
let switch_second_ns = (t_second - 6n) * 1e9
print switch_first_ns switch_second_ns
.endc
.end
