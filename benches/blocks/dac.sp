DAC switch driver bench: driver node excursions and bit settling after the controller's 20 ps edges
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_dac.sp
.temp 27
.param vsup=2.5 vlogic=1.2
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}
vcas vcas 0 1.24
vbb vbb 0 1.45
iref vddd iref 100u

* CELL LOAD
* Tail cascodes and bleed cascodes with their emitter resistors, as in rot_cell
vi4 vdd c4 0
vi3 vdd c3 0
vi2 vdd c2 0
vi1 vdd c1 0
vi0 vdd c0 0
xc4 c4 vcas tail4 0 npn13G2 Nx=4
xc3 c3 vcas tail3 0 npn13G2 Nx=2
xc2 c2 vcas tail2 0 npn13G2 Nx=1
xc1 c1 vcas tail1 0 npn13G2 Nx=1
xc0 c0 vcas tail0 0 npn13G2 Nx=1
xb4 vdd vbb f4 0 npn13G2 Nx=2
xb3 vdd vbb f3 0 npn13G2 Nx=1
xb2 vdd vbb f2 0 npn13G2 Nx=1
xb1 vdd vbb f1 0 npn13G2 Nx=1
xb0 vdd vbb f0 0 npn13G2 Nx=1
xf4 f4 bleed4 0 rppd w=3.1u l=0.5u
xf3 f3 bleed3 0 rppd w=1.55u l=0.5u
xf2 f2 bleed2 0 rppd w=1u l=0.72u
xf1 f1 bleed1 0 rppd w=0.5u l=0.72u
xf0 f0 bleed0 0 rppd w=0.5u l=1.71u

* MAGNITUDE WORDS
* 31, 0, 31, 22, 9 and 0, 1.5 ns each, trim at its top
vm4 m4 0 pwl(0 {vlogic} 1.5n {vlogic} 1.52n 0 3n 0 3.02n {vlogic} 6n {vlogic} 6.02n 0 9n 0)
vm3 m3 0 pwl(0 {vlogic} 1.5n {vlogic} 1.52n 0 3n 0 3.02n {vlogic} 4.5n {vlogic} 4.52n 0 6n 0 6.02n {vlogic} 7.5n {vlogic} 7.52n 0 9n 0)
vm2 m2 0 pwl(0 {vlogic} 1.5n {vlogic} 1.52n 0 3n 0 3.02n {vlogic} 6n {vlogic} 6.02n 0 9n 0)
vm1 m1 0 pwl(0 {vlogic} 1.5n {vlogic} 1.52n 0 3n 0 3.02n {vlogic} 6n {vlogic} 6.02n 0 9n 0)
vm0 m0 0 pwl(0 {vlogic} 1.5n {vlogic} 1.52n 0 3n 0 3.02n {vlogic} 4.5n {vlogic} 4.52n 0 6n 0 6.02n {vlogic} 7.5n {vlogic} 7.52n 0 9n 0)
xd m4 m3 m2 m1 m0 vddd vddd vddd vddd tail4 tail3 tail2 tail1 tail0 bleed4 bleed3 bleed2 bleed1 bleed0 iref vddd 0 rot_dac

.control
tran 0.5p 9n 0 0.5p

* DRIVER NODES
let node_max = 0
let node_min = 0
foreach bit 4 3 2 1 0
  foreach side p n
    let high = vecmax(v(xd.m{$bit}{$side}))
    let low = vecmin(v(xd.m{$bit}{$side}))
    if high > node_max
      let node_max = high
    end
    if low < node_min
      let node_min = low
    end
  end
end
let above_vddd_mv = (node_max - vecmax(v(vddd))) * 1e3
let below_vss_mv = -node_min * 1e3
print above_vddd_mv below_vss_mv

* SETTLING AFTER 0 TO 31 AT 3 NS
* The time to 90% of the step, and errors as a percentage of the step against the state held from
* the operating point
meas tran on4 find i(vi4) at=1.45n
meas tran off4 find i(vi4) at=2.95n
let level4 = off4 + 0.9 * (on4 - off4)
meas tran cross90_4 when i(vi4)=$&level4 cross=last from=3n to=4.5n
meas tran at1n4 find i(vi4) at=4n
meas tran at1450p4 find i(vi4) at=4.45n
let to90_ps_bit4 = (cross90_4 - 3n) * 1e12
let error_1ns_bit4 = 100 * (at1n4 - on4) / (on4 - off4)
let error_1450ps_bit4 = 100 * (at1450p4 - on4) / (on4 - off4)
print to90_ps_bit4 error_1ns_bit4 error_1450ps_bit4
meas tran on0 find i(vi0) at=1.45n
meas tran off0 find i(vi0) at=2.95n
let level0 = off0 + 0.9 * (on0 - off0)
meas tran cross90_0 when i(vi0)=$&level0 cross=last from=3n to=4.5n
meas tran at1n0 find i(vi0) at=4n
meas tran at1450p0 find i(vi0) at=4.45n
let to90_ps_bit0 = (cross90_0 - 3n) * 1e12
let error_1ns_bit0 = 100 * (at1n0 - on0) / (on0 - off0)
let error_1450ps_bit0 = 100 * (at1450p0 - on0) / (on0 - off0)
print to90_ps_bit0 error_1ns_bit0 error_1450ps_bit0
.endc
.end
