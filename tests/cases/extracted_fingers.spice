* three fingers of one mirror, one drawn with drain and source exchanged, and a separate switch
.subckt dac out bias vss sw
X0 out bias vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 vss bias out vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=1u pre_layout=0
X2 out bias vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 out sw vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 out bias vss vss npn13G2 Nx=1
Cw0 out vss 1.5e-15
.ends dac
