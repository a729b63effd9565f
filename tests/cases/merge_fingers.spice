* three drawn fingers of one mirror, one turned round, and a single device
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
Xq1 d g s vss npn13g2 nx=2
C0 d g 1.5f
.ends
