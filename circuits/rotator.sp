.subckt rotator inp inn outp outn vdd vddd vss ibias isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0
+ trim3 trim2 trim1 trim0 det_en sample strobe chk rng rchk cmp
* BIAS
* The bias pin is the diode node of the npn reference, and serves every block as its vbn.
xbias ibias iref_i iref_q vptat vdd vddd vss rot_bias

* SIGNAL PATH
xinbuf inp inn bufp bufn vdd vss ibias rot_inbuf
xppf bufp bufn ip in qp qn vbl vss rot_ppf
xvm ip in qp qn outp outn isgn im4 im3 im2 im1 im0 qsgn qm4 qm3 qm2 qm1 qm0 trim3 trim2 trim1 trim0
+ vbl ibias iref_i iref_q vdd vddd vss rot_vm
xload outp outn vdd rot_load

* CALIBRATION DETECTOR
xdet outp outn det_en rng vdet vref vdd vddd vss vptat rot_det
xcmp vdet vref sample strobe chk rchk det_en cmp vdd vddd vss rot_cmp

* WIRE LOADS BETWEEN BLOCKS
* Filter to cells, about 60 um a phase
xwip ip vss cparasitic c=6f
xwin in vss cparasitic c=6f
xwqp qp vss cparasitic c=6f
xwqn qn vss cparasitic c=6f
xwbp bufp vss cparasitic c=4f
xwbn bufn vss cparasitic c=4f
* Tank to the output pins and the detector taps
xwop outp vss cparasitic c=8f
xwon outn vss cparasitic c=8f
.ends
