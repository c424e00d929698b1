HUB-MATCH retention leakage of one cell in each stored state, projected to the array

.include ../spice/tcam_cell.spice

* RETENTION BIAS
* In power-down the search lines, word line and bitlines sit at VSS and RST holds ML at VSS,
* so every node but the cell's own supply is grounded. Each state has its own supply to be measured apart.
vone vdd_one 0 {vdd}
vzero vdd_zero 0 {vdd}
vcare vdd_care 0 {vdd}
vnever vdd_never 0 {vdd}
xone 0 0 0 0 0 0 0 0 vdd_one 0 tcam_cell
xzero 0 0 0 0 0 0 0 0 vdd_zero 0 tcam_cell
xcare 0 0 0 0 0 0 0 0 vdd_care 0 tcam_cell
xnever 0 0 0 0 0 0 0 0 vdd_never 0 tcam_cell

* STORED STATES (ACCEPT1, ACCEPT0)
.ic v(xone.accept1)={vdd} v(xone.naccept1)=0 v(xone.accept0)=0 v(xone.naccept0)={vdd}
.ic v(xzero.accept1)=0 v(xzero.naccept1)={vdd} v(xzero.accept0)={vdd} v(xzero.naccept0)=0
.ic v(xcare.accept1)={vdd} v(xcare.naccept1)=0 v(xcare.accept0)={vdd} v(xcare.naccept0)=0
.ic v(xnever.accept1)=0 v(xnever.naccept1)={vdd} v(xnever.accept0)=0 v(xnever.naccept0)={vdd}

.tran 100p 40n

.control
run
meas tran leak_one avg i(vone) from=20n to=40n
meas tran leak_zero avg i(vzero) from=20n to=40n
meas tran leak_care avg i(vcare) from=20n to=40n
meas tran leak_never avg i(vnever) from=20n to=40n
meas tran state_one max v(xone.accept1) from=20n to=40n
meas tran state_never max v(xnever.naccept1) from=20n to=40n
* the supplies deliver negative current, so the most negative is the worst state
let worst = leak_one
if leak_zero < worst
  let worst = leak_zero
end
if leak_care < worst
  let worst = leak_care
end
if leak_never < worst
  let worst = leak_never
end
let cell_leakage_na = -1e9 * worst
let array_leakage_ua = -256e6 * worst
print cell_leakage_na
print array_leakage_ua
quit
.endc
.end
