.subckt leaf a b c vss
xq1 a b c vss npn13G2 Nx=2
xm1 c b vss vss sg13_lv_nmos w=1u l=0.13u
xr1 a c vss rppd w=0.5u l=5u
.ends
.subckt middle p q vdd vss
x1 vdd p inner vss leaf
x2 q
+ p inner vss leaf
.ends
.subckt rotator in1 in2 vdd vss
xmid in1 in2 vdd vss middle
.ends
