.subckt rot_ppf inp inn ip in qp qn vbl vss
* STAGE 1
* Pole near 34 GHz, inputs driven in pairs
xr1a inp a0 vss rppd w=5u l=0.5u
xr1b inp a1 vss rppd w=5u l=0.5u
xr1c inn a2 vss rppd w=5u l=0.5u
xr1d inn a3 vss rppd w=5u l=0.5u
xc1a inp a0 cap_cmim w=8.78u l=8.78u
xc1b inn a1 cap_cmim w=8.78u l=8.78u
xc1c inn a2 cap_cmim w=8.78u l=8.78u
xc1d inp a3 cap_cmim w=8.78u l=8.78u

* STAGE 2
* Pole near 46 GHz, 50 ohm to lift the input impedance seen by the followers
xr2a a0 ip vss rppd w=4u l=0.5u
xr2b a1 qp vss rppd w=4u l=0.5u
xr2c a2 in vss rppd w=4u l=0.5u
xr2d a3 qn vss rppd w=4u l=0.5u
xc2a a1 ip cap_cmim w=6.74u l=6.74u
xc2b a2 qp cap_cmim w=6.74u l=6.74u
xc2c a3 in cap_cmim w=6.74u l=6.74u
xc2d a0 qn cap_cmim w=6.74u l=6.74u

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

* BASE BIAS FEED
xrla vbl ip vss rppd w=0.5u l=9.4u         ; 5 kohm, far above the filter impedance
xrlb vbl qp vss rppd w=0.5u l=9.4u
xrlc vbl in vss rppd w=0.5u l=9.4u
xrld vbl qn vss rppd w=0.5u l=9.4u
.ends
