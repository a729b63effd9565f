.subckt rot_ppf inp inn ip in qp qn vbl vss
* STAGE 1
* 100 ohm and 47 fF, pole near 34 GHz, inputs driven in pairs
xr1a inp a0 vss rppd w=1.99u l=0.5u
xr1b inp a1 vss rppd w=1.99u l=0.5u
xr1c inn a2 vss rppd w=1.99u l=0.5u
xr1d inn a3 vss rppd w=1.99u l=0.5u
xc1a inp a0 cap_cmim w=5.59u l=5.59u
xc1b inn a1 cap_cmim w=5.59u l=5.59u
xc1c inn a2 cap_cmim w=5.59u l=5.59u
xc1d inp a3 cap_cmim w=5.59u l=5.59u

* STAGE 2
* 100 ohm and 35 fF, pole near 46 GHz
xr2a a0 ip vss rppd w=1.99u l=0.5u
xr2b a1 qp vss rppd w=1.99u l=0.5u
xr2c a2 in vss rppd w=1.99u l=0.5u
xr2d a3 qn vss rppd w=1.99u l=0.5u
xc2a a1 ip cap_cmim w=4.8u l=4.8u
xc2b a2 qp cap_cmim w=4.8u l=4.8u
xc2c a3 in cap_cmim w=4.8u l=4.8u
xc2d a0 qn cap_cmim w=4.8u l=4.8u

* WIRE LOADS
* Estimated routing, equal on all four phases
xw1 inp vss cparasitic c=5f
xw2 inn vss cparasitic c=5f
xw3 a0 vss cparasitic c=3f
xw4 a1 vss cparasitic c=3f
xw5 a2 vss cparasitic c=3f
xw6 a3 vss cparasitic c=3f
xw7 ip vss cparasitic c=5f
xw8 qp vss cparasitic c=5f
xw9 in vss cparasitic c=5f
xw10 qn vss cparasitic c=5f

* LOAD COILS
* Resonate the cell bases at 40 GHz and carry the pair-base bias from vbl. Q of 12 at 40 GHz.
lla vbl ma 140p
rla ma ip 2.93
llb vbl mb 140p
rlb mb qp 2.93
llc vbl mc 140p
rlc mc in 2.93
lld vbl md 140p
rld md qn 2.93
.ends
