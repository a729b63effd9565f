.subckt rot_inbuf inp inn outp outn vdd vss vbn
* INPUT COUPLING
xcip inp gp cap_cmim w=25.8u l=25.8u
xcin inn gn cap_cmim w=25.8u l=25.8u
xw1 gp vss cparasitic c=5f                 ; input routing
xw2 gn vss cparasitic c=5f

* BASE STOPPERS
* 36 ohm keeps Re(Zin) at least 12 ohm differential and 1.6 ohm common mode (both pins) at every corner
* and crossing, with the extracted core. A capacitor across them forms a divider with the follower
* input and costs 1 to 2 dB.
xrstp gp bp vss rppd w=5.56u l=0.5u
xrstn gn bn vss rppd w=5.56u l=0.5u

* BASE BIAS
* Diodes above and below the divider tap cancel most of the VBE drift, so the emitters follow vdd/2
xrb1 vdd bias vss rppd w=0.5u l=3.6u
xqd1 bias bias mid vss npn13G2 Nx=1
xrb2 mid low vss rppd w=0.5u l=4.9u
xqd2 low low vss vss npn13G2 Nx=1
xcb bias vss cap_cmim w=20u l=20u
xrbp bias gp vss rppd w=0.5u l=3.6u
xrbn bias gn vss rppd w=0.5u l=3.6u

* EMITTER FOLLOWERS
xqfp cp bp ep vss npn13G2 Nx=8
xqfn cn bn en vss npn13G2 Nx=8
xrcp vdd cp vss rppd w=7.5u l=1u           ; 0.25 V drop keeps VCE under 1.6 V at full swing
xrcn vdd cn vss rppd w=7.5u l=1u
xccp cp vss cap_cmim w=26u l=26u
xccn cn vss cap_cmim w=26u l=26u
xw3 ep vss cparasitic c=10f                ; routing and bottom plate of the coupling cap
xw4 en vss cparasitic c=10f

* VBN BUFFER
* Unity-gain pair and follower, so the sinks' base current is not taken from vbn.
* Drops in the collectors of the pair and the follower keep every VCE under 1.6 V at 2.625 V.
xqba ca vbn tail vss npn13G2 Nx=1
xqda vdd vdd cd vss npn13G2 Nx=1           ; a diode and 11 kohm keep VCE under 1.6 V when the loop swings
xrca cd ca vss rppd w=0.5u l=20u
xqbb cb vbs tail vss npn13G2 Nx=1
xrcb cb drive vss rppd w=0.5u l=15u
xrbt tail vss vss rppd w=0.5u l=5.1u
xrbk vdd drive vss rppd w=0.5u l=26.7u
xcdrive drive vss cap_cmim w=30u l=30u     ; dominant pole of the loop
xqbo co drive vbs vss npn13G2 Nx=1
xrco vdd co vss rppd w=0.5u l=5.6u
xrbo vbs vss vss rppd w=0.5u l=19.3u
xcvbs vbs vss cap_cmim w=15u l=15u

* CURRENT SINKS
xqsp ep vbs sp vss npn13G2 Nx=4
xqsn en vbs sn vss npn13G2 Nx=4
xrsp sp vss vss rppd w=6.9u l=0.5u
xrsn sn vss vss rppd w=6.9u l=0.5u

* OUTPUT COUPLING
xcop outp ep cap_cmim w=25.8u l=25.8u
xcon outn en cap_cmim w=25.8u l=25.8u
.ends
