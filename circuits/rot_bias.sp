.subckt rot_bias ibias iref_i iref_q vptat vdd vddd vss
* NPN REFERENCE
* The pin is the diode node itself (vbn in the other blocks), so the bench current has a path at every Newton step.
xq0 ibias ibias e0 vss npn13G2 Nx=1
xr0 e0 vss vss rppd w=0.5u l=5u
xcvbn ibias vss cap_cmim w=36u l=36u            ; 2 pF holds the reference against the kicks of a sign change

* PMOS MIRROR REFERENCE
* Wide PMOS keeps the source-gate drop near threshold, so Q1 stays out of saturation at slow_cold.
xq1 pref ibias e1 vss npn13G2 Nx=1
xr1 e1 vss vss rppd w=0.5u l=5u
xmp0 pref pref vddd vddd sg13_lv_pmos w=40u l=0.5u ng=8

* DAC REFERENCES
xmp1 iref_i pref vddd vddd sg13_lv_pmos w=40u l=0.5u ng=8
xmp2 iref_q pref vddd vddd sg13_lv_pmos w=40u l=0.5u ng=8

* PTAT CORE
* Q3 has eight times the emitter area of Q2 at the same 20 uA, so its 2.7 kohm sees
* about VT*ln(8). The branch is open loop and needs no start-up.
xmp3 na pref vddd vddd sg13_lv_pmos w=8u l=0.5u ng=2
xq2 na na vss vss npn13G2 Nx=1
xq3 pptat na e3 vss npn13G2 Nx=8
xr3 e3 vss vss rppd w=0.5u l=5u
xmp4 pptat pptat vddd vddd sg13_lv_pmos w=8u l=0.5u ng=2

* PTAT BIAS VOLTAGE
xmp5 vptat pptat vddd vddd sg13_lv_pmos w=8u l=0.5u ng=2
xq4 vptat vptat vss vss npn13G2 Nx=4          ; Nx=4 at 20 uA sets 10 uA per Nx=2 copy
xcv vptat vss cap_cmim w=10u l=10u
.ends rot_bias
