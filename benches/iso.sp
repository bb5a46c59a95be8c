VARSEL transmit isolation, switch and its return alone

* CONTROL, SWITCH ON
vctl ctlsrc 0 {vlogic}
rctl ctlsrc ctl 1k

* PORTS AT THE ANTENNA AND AT THE LNA INPUT
v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50

* SWITCH WITH LSH, CSH AND ESTIMATES; LIN AND THE LNA LEFT OUT
* The core's configuration lists only drawn leaves, so the coil comes in here.
.include cells/varsel_coil.sp
.include cells/varsel.sp
.include cells/varsel_estimates.sp

xsw ant out ctl src ret1 ret2 ret3 ret4 0 varsel_trsw
xswest ant src ret1 ret2 ret3 ret4 0 varsel_est_switch
xlsh ant nsh varsel_coil l={varsel_lsh}
xcsh nsh 0 cap_cmim w=26u l=26u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
sp lin 219 1e9 110e9
wrdata iso.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
