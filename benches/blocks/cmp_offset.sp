Calibration comparator, input-referred offset by bisection of strobes
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/rot_cmp.sp
.option method=gear reltol=1e-4
.temp 27

.param vsup=2.5 vlogic=1.2
.csparam vlogic=vlogic

* SUPPLIES
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}

* DETECTOR OUTPUTS
* Followers of about 600 ohm at the detector's 0.46 V. After the hold at 14 ns, vref rises and vdet
* falls by half of vstep each, as more tone on the live side would move them.
vstep step 0 dc 0
bdet sdet 0 v = 0.46 - 0.5 * v(step) * (time > 15e-9 ? 1 : 0)
bref sref 0 v = 0.46 + 0.5 * v(step) * (time > 15e-9 ? 1 : 0)
rdp sdet vdet 600
rdn sref vref 600
cdp vdet 0 50f
cdn vref 0 50f

* CONTROLS
ven det_en 0 pwl(0 0 0.5n 0 0.52n {vlogic})
vsmp sample 0 pwl(0 0 0.5n 0 0.52n {vlogic} 14n {vlogic} 14.02n 0)
vstb strobe 0 pwl(0 0 18n 0 18.02n {vlogic})
vchk chk 0 0
vrchk rchk 0 0

xcmp vdet vref sample strobe chk rchk det_en cmp vdd vddd 0 rot_cmp

.save v(cmp) v(xcmp.h) v(xcmp.r) v(xcmp.pa) v(xcmp.pb)
.control
* BISECTION OVER +-12 MV, SEVEN STROBES TO 0.19 MV
* The comparator needs about 12 ns from det_en before its first hold. Each strobe comes 3 ns after
* the step, as a trim bit test has it, and is read 1.4 ns later.
let low = -12e-3
let high = 12e-3
let k = 0
while k < 7
  let middle = (low + high) / 2
  alter vstep dc = $&middle
  tran 5p 19.5n 0 5p
  meas tran decision find v(cmp) at=19.4n
  if decision > vlogic / 2
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let offset_mv = 1e3 * (low + high) / 2
print offset_mv

* SHARE OF THE STEP THAT REACHES THE PAIR'S GATES
alter vstep dc = 4e-3
tran 5p 16n 0 5p
let plates = v(xcmp.r) - v(xcmp.h)
meas tran held find plates at=14.9n
meas tran moved find plates at=15.9n
let hold_share = (moved - held) / 4e-3
print hold_share
.endc
.end
