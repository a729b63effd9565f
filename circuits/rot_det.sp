.subckt rot_det outp outn det_en rng vdet vref vdd vddd vss vptat
* ENABLE
* The RC slows the controller's 20 ps edge, which otherwise kicked den_b 30 to 50 mV below vss at fast_cold.
xrfe det_en denf vss rppd w=0.5u l=16u
xcfe denf vss cap_cmim w=3u l=3u
xmi1 den_b denf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2 den_b denf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* TAIL BIAS GATE
* Wide gates because the tail Miller current pulls vtail while e slews down at turn-on.
xmg1 vptat det_en vtail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmg2 vptat den_b vtail vddd sg13_lv_pmos w=8u l=0.13u ng=2
xmg3 vtail den_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* RANGE SELECT
* rng steers the one tail current to the full-tap quad (low) or the half-tap quad (high) through an
* NMOS pair. The tail and its PTAT bias never switch: switching the tails themselves starved the quads
* for several nanoseconds at each range change while their bias recovered.
xrfr rng rngf vss rppd w=0.5u l=16u
xcfr rngf vss cap_cmim w=3u l=3u
xmr1 rng_b rngf vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr2 rng_b rngf vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
xmr3 rng_h rng_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr4 rng_h rng_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
* The steering switches' gates carry the emitter nodes' swing when the tail or the tone starts,
* which pushed them 30 mV above vddd at fast_cold.
xcrb rng_b vss cap_cmim w=4u l=4u
xcrh rng_h vss cap_cmim w=4u l=4u
xms1 e rng_b et vss sg13_lv_nmos w=40u l=0.13u ng=8        ; a few mV at the tail current
xms2 e2 rng_h et vss sg13_lv_nmos w=40u l=0.13u ng=8

* LOCAL RAIL
* One VBE below vdd caps every collector, so no squarer device sees more than 1.6 V while on.
* The series resistor limits the diode's current, which otherwise runs away in the operating-point search.
xrr vdd rr vss rppd w=2u l=0.8u
xqr rr rr rail vss npn13G2 Nx=2

* BASE BIAS
* Stays on with the detector off. Switched off, it let vbs and every emitter below it float up towards
* the rail, which put up to 1.63 V across the switch and 1.31 V on the range switches at the high supply.
xrs rail vbs vss rppd w=0.5u l=40u
xqb vbs vbs eb vss npn13G2 Nx=1
xrbe eb vss vss rppd w=0.5u l=40u
xcbs vbs vss cap_cmim w=3u l=3u

* INPUT TAPS
xcp outp b1 cap_cmim w=5.2u l=5.2u
xcn outn b2 cap_cmim w=5.2u l=5.2u
xcp3 vdd b3 cap_cmim w=5.2u l=5.2u                 ; replica taps see the same divider
xcn4 vdd b4 cap_cmim w=5.2u l=5.2u
xrb1 vbs b1 vss rppd w=0.5u l=10u
xrb2 vbs b2 vss rppd w=0.5u l=10u
xrb3 vbs b3 vss rppd w=0.5u l=10u
xrb4 vbs b4 vss rppd w=0.5u l=10u
xw1 b1 vss cparasitic c=2f                     ; tap wiring
xw2 b2 vss cparasitic c=2f
xw3 b3 vss cparasitic c=2f
xw4 b4 vss cparasitic c=2f

* SQUARER
* Q1 and Q2 take the tone, Q3 and Q4 are the no-signal replica on the same tail.
* The tone steers tail current from y to x.
xq1 x b1 e vss npn13G2 Nx=1
xq2 x b2 e vss npn13G2 Nx=1
xq3 y b3 e vss npn13G2 Nx=1
xq4 y b4 e vss npn13G2 Nx=1
xce e vss cap_cmim w=4u l=4u
xqt1 et vtail vss vss npn13G2 Nx=10
xqt2 et vtail vss vss npn13G2 Nx=10
* Keep-alive of a few uA: it holds e about one VBE under vbs when the detector is off, so neither the
* tails nor the range switches float, and keeps the quad of the other range alive.
xrk e vss vss rppd w=0.5u l=300u

* HALF-TAP QUAD
* The same squarer on smaller taps, about 0.7 of the drive and half the detected level, for the high
* range. Its taps load the output but not the full-tap quad's bases.
xcp2 outp b5 cap_cmim w=2.4u l=2.4u
xcn2 outn b6 cap_cmim w=2.4u l=2.4u
xcp7 vdd b7 cap_cmim w=2.4u l=2.4u
xcn8 vdd b8 cap_cmim w=2.4u l=2.4u
xrb5 vbs b5 vss rppd w=0.5u l=10u
xrb6 vbs b6 vss rppd w=0.5u l=10u
xrb7 vbs b7 vss rppd w=0.5u l=10u
xrb8 vbs b8 vss rppd w=0.5u l=10u
xw7 b5 vss cparasitic c=2f
xw8 b6 vss cparasitic c=2f
xw9 b7 vss cparasitic c=2f
xw10 b8 vss cparasitic c=2f
xq5 x b5 e2 vss npn13G2 Nx=1
xq6 x b6 e2 vss npn13G2 Nx=1
xq7 y b7 e2 vss npn13G2 Nx=1
xq8 y b8 e2 vss npn13G2 Nx=1
xce2 e2 vss cap_cmim w=4u l=4u
xrk3 e2 vss vss rppd w=0.5u l=300u

* LOADS AND FILTER
xrx rail x vss rppd w=0.5u l=19u
xry rail y vss rppd w=0.5u l=19u
xcfx x rail cap_cmim w=5u l=5u                 ; about 0.35 ns with the load
xcfy y rail cap_cmim w=5u l=5u
xw5 x vss cparasitic c=3f
xw6 y vss cparasitic c=3f

* LEVEL SHIFT
* The followers hang from a second rail one VBE lower, so an overdriven squarer that pulls x down
* by twice its normal drop cannot take their VCE past 1.6 V. They run in soft saturation at no signal.
xqd2 rail rail rail2 vss npn13G2 Nx=1
xrk2 rail2 vss vss rppd w=0.5u l=75u            ; keep-alive while the detector is off
xqe1 rail2 x vdet vss npn13G2 Nx=1
xqe2 rail2 y vref vss npn13G2 Nx=1
xre1 vdet se1 vss rppd w=0.5u l=20u
xre2 vref se2 vss rppd w=0.5u l=20u
xmse1 se1 det_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmse2 se2 det_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends rot_det
