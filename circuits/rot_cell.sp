.subckt rot_cell rfp rfn outp outn tail4 tail3 tail2 tail1 tail0 bleed4 bleed3 bleed2 bleed1 bleed0 sgnp sgnn vcas vbb vdd vss
* BIT PAIRS
* Degeneration is 0.72 of the first cut's (gm*RE near 0.95 at tt) for noise at slow_hot. gm*RE
* rises with the current and as VT falls, so the trim steps run from about 0.19 dB at fast_cold to
* 0.29 dB at slow_hot, and much further either way breaks a trim row.
xq4p xa rfp e4p vss npn13G2 Nx=4
xq4n xb rfn e4n vss npn13G2 Nx=4
xr4p e4p t4 vss rppd w=14.9u l=0.5u       ; 14 ohm, at the least length rppd allows
xr4n e4n t4 vss rppd w=14.9u l=0.5u

xq3p xa rfp e3p vss npn13G2 Nx=2
xq3n xb rfn e3n vss npn13G2 Nx=2
xr3p e3p t3 vss rppd w=8.33u l=0.613u      ; 27 ohm
xr3n e3n t3 vss rppd w=8.33u l=0.613u

xq2p xa rfp e2p vss npn13G2 Nx=1
xq2n xb rfn e2n vss npn13G2 Nx=1
xr2p e2p t2 vss rppd w=4.17u l=0.615u      ; 55 ohm
xr2n e2n t2 vss rppd w=4.17u l=0.615u

xq1p xa rfp e1p vss npn13G2 Nx=1
xq1n xb rfn e1n vss npn13G2 Nx=1
xr1p e1p t1 vss rppd w=2.08u l=0.781u      ; 131 ohm, half density
xr1n e1n t1 vss rppd w=2.08u l=0.781u

xq0p xa rfp e0p vss npn13G2 Nx=1
xq0n xb rfn e0n vss npn13G2 Nx=1
xr0p e0p t0 vss rppd w=1.39u l=1.244u      ; 282 ohm, quarter density
xr0n e0n t0 vss rppd w=1.39u l=1.244u

* FEEDTHROUGH CANCELLATION
* Matches the collector-base capacitance of nine emitters on each side.
xnp rfp xb cap_cmim w=3.3u l=3.3u
xnn rfn xa cap_cmim w=3.3u l=3.3u

* TAIL CASCODES
xc4 t4 vcas tail4 vss npn13G2 Nx=4
xc3 t3 vcas tail3 vss npn13G2 Nx=2
xc2 t2 vcas tail2 vss npn13G2 Nx=1
xc1 t1 vcas tail1 vss npn13G2 Nx=1
xc0 t0 vcas tail0 vss npn13G2 Nx=1

* BLEED CASCODES
* Emitter resistors drop about 160 mV at each bit's current, so the DAC's drain capacitance no longer
* holds the cascode emitters at AC ground and their base and shot noise stays out of the quad.
xb4 xa vbb f4 vss npn13G2 Nx=2             ; small, to keep capacitance off the quad emitters
xb3 xb vbb f3 vss npn13G2 Nx=1
xb2 xb vbb f2 vss npn13G2 Nx=1
xb1 xa vbb f1 vss npn13G2 Nx=1
xb0 xb vbb f0 vss npn13G2 Nx=1
xf4 f4 bleed4 vss rppd w=3.1u l=0.5u          ; 64 ohm
xf3 f3 bleed3 vss rppd w=1.55u l=0.5u         ; 128 ohm
xf2 f2 bleed2 vss rppd w=1u l=0.72u           ; 255 ohm
xf1 f1 bleed1 vss rppd w=0.5u l=0.72u         ; 510 ohm
xf0 f0 bleed0 vss rppd w=0.5u l=1.71u         ; 1 kohm

* BLEED CASCODE BASE
xcbb vbb vss cap_cmim w=15u l=15u          ; local RF ground, the bias comes from rot_vm

* SIGN QUAD
xqa1 outp sgnp xa vss npn13G2 Nx=4
xqa2 outn sgnn xa vss npn13G2 Nx=4
xqb1 outn sgnp xb vss npn13G2 Nx=4
xqb2 outp sgnn xb vss npn13G2 Nx=4
xdp sgnp vdd cap_cmim w=20u l=20u          ; RF ground at the quad bases
xdn sgnn vdd cap_cmim w=20u l=20u
.ends
