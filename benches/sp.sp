VARSEL S-parameters, high gain then low gain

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

* PORTS
v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include cells/varsel.sp
.include cells/varsel_estimates.sp

xdut ant rfout ctl mode iref vcc 0 varsel

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
sp lin 219 1e9 110e9
wrdata sp_hg.txt S_1_1 S_2_1 S_1_2 S_2_2
alter vmode dc=0
sp lin 219 1e9 110e9
wrdata sp_lg.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
