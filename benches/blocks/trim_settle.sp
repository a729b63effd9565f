Q DAC trim settling bench: every tail current at full scale after the calibration's trim steps, time to 0.3% of its final value
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_dac.sp
.temp 27
.param vsup=2.5 vlogic=1.2
.csparam vlogic={vlogic}
* Time between trim steps (a longer one measures a slow path to the end)
.param tw=6n
.csparam tw={tw}
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}
vcas vcas 0 1.24
vbb vbb 0 1.45

* REFERENCE CURRENT
* As rot_bias delivers it: a 40u/0.5u PMOS mirror output on vddd, so the iref node sees that
* drain and its finite output resistance, not an ideal source
iset pref 0 100u
xmr0 pref pref vddd vddd sg13_lv_pmos w=40u l=0.5u ng=8
xmr1 iref pref vddd vddd sg13_lv_pmos w=40u l=0.5u ng=8

* CELL LOAD
* Tail cascodes and bleed cascodes with their emitter resistors, as in rot_cell (copied from dac.sp)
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

* TRIM STEPS
* Magnitude at 31 throughout. The trim moves with the controller's 20 ps edges, tw (6 ns) apart:
* 1000 -> 0100 at 3 ns, back to 1000 at 9 ns, 1000 -> 1100 at 15 ns, 1100 -> 0100 at 21 ns,
* 0100 -> 0110 at 27 ns, 0110 -> 0111 at 33 ns (one code) and 0111 -> 1000 at 39 ns (one code, every bit)
vt3 t3p 0 pwl(0 {vlogic} {3n} {vlogic} {3n+20p} 0 {3n+1*tw} 0 {3n+1*tw+20p} {vlogic} {3n+3*tw} {vlogic} {3n+3*tw+20p} 0 {3n+6*tw} 0 {3n+6*tw+20p} {vlogic})
vt2 t2p 0 pwl(0 0 {3n} 0 {3n+20p} {vlogic} {3n+1*tw} {vlogic} {3n+1*tw+20p} 0 {3n+2*tw} 0 {3n+2*tw+20p} {vlogic} {3n+6*tw} {vlogic} {3n+6*tw+20p} 0)
vt1 t1p 0 pwl(0 0 {3n+4*tw} 0 {3n+4*tw+20p} {vlogic} {3n+6*tw} {vlogic} {3n+6*tw+20p} 0)
vt0 t0p 0 pwl(0 0 {3n+5*tw} 0 {3n+5*tw+20p} {vlogic} {3n+6*tw} {vlogic} {3n+6*tw+20p} 0)
* Offsets that hold the trim at one code for the operating points of the final values, zero in the transient
vx3 t3 t3p 0
vx2 t2 t2p 0
vx1 t1 t1p 0
vx0 t0 t0p 0
xd vddd vddd vddd vddd vddd t3 t2 t1 t0 tail4 tail3 tail2 tail1 tail0 bleed4 bleed3 bleed2 bleed1 bleed0 iref vddd 0 rot_dac

.control
* FINAL CURRENTS
* The operating point at each code the steps reach (4, 8, 12, 4, 6, 7, 8): the true final values,
* which a slow path would not reach within its 6 ns window. The offsets move the trim from 1000.
let codes = vector(7)
let codes[0] = 4
let codes[1] = 8
let codes[2] = 12
let codes[3] = 4
let codes[4] = 6
let codes[5] = 7
let codes[6] = 8
let fin = vector(35)
let k = 0
while k < 7
  let c = codes[k]
  let b3 = floor(c / 8)
  let b2 = floor(c / 4) - 2 * b3
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b0 = c - 2 * floor(c / 2)
  let o3 = (b3 - 1) * vlogic
  let o2 = b2 * vlogic
  let o1 = b1 * vlogic
  let o0 = b0 * vlogic
  alter vx3 dc = $&o3
  alter vx2 dc = $&o2
  alter vx1 dc = $&o1
  alter vx0 dc = $&o0
  op
  let fin[5 * k] = i(vi4)
  let fin[5 * k + 1] = i(vi3)
  let fin[5 * k + 2] = i(vi2)
  let fin[5 * k + 3] = i(vi1)
  let fin[5 * k + 4] = i(vi0)
  let k = k + 1
end
alter vx3 dc = 0
alter vx2 dc = 0
alter vx1 dc = 0
alter vx0 dc = 0

save i(vi4) i(vi3) i(vi2) i(vi1) i(vi0)
let tend = 3n + 7 * tw
tran 5p $&tend 0 5p

* SETTLING
* For each step and tail, the last time the current leaves the 0.3% band around its final value;
* a step still outside the band at the end of its window prints the window length
let worst_ps = 0
let k = 0
while k < 7
  let t0w = 3n + tw * k
  let t1w = t0w + tw - 10p
  let step_worst = 0
  let j = 0
  foreach tail 4 3 2 1 0
    let f = fin[5 * k + j]
    let err = abs(i(vi{$tail}) - f) / f
    let out = (err gt 0.003) * (time ge t0w) * (time le t1w)
    let tlast = vecmax(time * out)
    if tlast < t0w
      let ts = 0
    else
      if tlast > t1w - 20p
        let ts = tw * 1e12
      else
        let ts = (tlast - t0w) * 1e12
      end
    end
    let settle_ps_step{$&k}_tail{$tail} = ts
    if ts > step_worst
      let step_worst = ts
    end
    let j = j + 1
  end
  let settle_ps_step{$&k}_worst = step_worst
  print settle_ps_step{$&k}_worst settle_ps_step{$&k}_tail4 settle_ps_step{$&k}_tail0
  if step_worst > worst_ps
    let worst_ps = step_worst
  end
  let k = k + 1
end
print worst_ps

* FINAL CURRENTS IN UA
* At codes 4, 8 and 12, the largest and the smallest tail
let final_ua_code4_tail4 = fin[0] * 1e6
let final_ua_code4_tail0 = fin[4] * 1e6
let final_ua_code8_tail4 = fin[30] * 1e6
let final_ua_code8_tail0 = fin[34] * 1e6
let final_ua_code12_tail4 = fin[10] * 1e6
let final_ua_code12_tail0 = fin[14] * 1e6
print final_ua_code4_tail4 final_ua_code4_tail0 final_ua_code8_tail4 final_ua_code8_tail0 final_ua_code12_tail4 final_ua_code12_tail0
.endc
.end
