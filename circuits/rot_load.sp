.subckt rot_load outp outn vdd
* TANK COILS
* 55 pH with Q of 12 at 40 GHz, series loss form
lp vdd np 55p
rp np outp 1.15
ln vdd nn 55p
rn nn outn 1.15

* TANK TRIM
xct outp outn cap_cmim w=6.75u l=6.75u          ; differential, centres the tank at 40 GHz with the 100 fF load
.ends
