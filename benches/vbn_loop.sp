vbn_loop: closed-loop response of the vbn buffer in the input buffer
.option method=gear reltol=1e-4

* SUPPLIES
vsupply vdd 0 {vdd}
vbase vbl 0 1.45

* REFERENCE STEP
* 10 mV with a 20 ps edge on the reference that the loop copies to the sink bases
vref vbn 0 dc 1.05 ac 1 pwl(0 1.05 1n 1.05 1.02n 1.06)

* INPUT BUFFER WITH ITS FILTER LOAD, INPUT AT REST
rsourcep inp 0 50
rsourcen inn 0 50
xbuf inp inn bufp bufn vdd 0 vbn rot_inbuf
xppf bufp bufn ip in qp qn vbl 0 rot_ppf

.control
ac dec 50 1meg 20g
let response = db(v(xbuf.vbs) / v(vbn))
meas ac response_peak max response
meas ac response_dc find response at=1meg
let peaking_db = response_peak - response_dc
print peaking_db
tran 1p 6n
meas tran v_before avg v(xbuf.vbs) from=0.5n to=0.99n
meas tran v_after avg v(xbuf.vbs) from=5n to=6n
meas tran v_crest max v(xbuf.vbs) from=1n to=6n
let overshoot_pct = 100 * (v_crest - v_after) / (v_after - v_before)
print overshoot_pct
.endc
.end
