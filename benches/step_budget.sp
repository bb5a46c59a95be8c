VARSEL gain step budget, stage 2 base currents in both modes

* SUPPLY AND CONTROLS
vsup vsrc 0 {vdd}
rgrid vsrc vgrid 0.5
lgrid vgrid vcc 200p
vctl ctlsrc 0 0
rctl ctlsrc ctl 1k
vmode modesrc 0 {vlogic}
rmode modesrc mode 1k
iref 0 iref 100u
rref iref 0 1meg

* 50 OHM SOURCE AND LOAD
vin src 0 dc 0 ac 1
rsource src ant 50
rload rfout 0 50

.include cells/varsel.sp
.include cells/varsel_estimates.sp

xdut ant rfout ctl mode iref vcc 0 varsel

* The sense sources in stage 2's base leads exist only in the probed copy
* that varsel/step_budget.py writes, so this deck fails on the product tree.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 15 57e9 64e9
wrdata budget_hg.txt v(rfout) v.xdut.xlna2.vsenseh#branch v.xdut.xlna2.vsensel#branch
alter vmode dc=0
ac lin 15 57e9 64e9
wrdata budget_lg.txt v(rfout) v.xdut.xlna2.vsenseh#branch v.xdut.xlna2.vsensel#branch
.endc
.end
