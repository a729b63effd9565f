.subckt rot_load outp outn vdd
* TANK COILS
* 40 pH with Q of 12 at 40 GHz, series loss form. The lower inductance lowers the load so the output
* swing at full drive keeps the quad VCE under 1.6 V with the higher gain ahead of the cells.
lp vdd np 40p
rp np outp 0.84
ln vdd nn 40p
rn nn outn 0.84

* TANK TRIM
xct outp outn cap_cmim w=8.4u l=8.4u            ; differential, centres the tank at 40 GHz at tt with the 100 fF load and the output join
.ends
