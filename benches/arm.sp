VARSEL whole arm, 60 GHz tone through RX high gain, RX low gain and TX

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rgrid vsrc vgrid 0.5
lgrid vgrid vcc 200p
iref 0 iref 100u
rref iref 0 1meg

* CONTROLS, 50 PS EDGES THROUGH 1 KOHM
* MODE falls at 1 ns (high gain to low gain), CTL rises at 6 ns (receive to transmit)
vmode modesrc 0 pwl(0 {vlogic} 1n {vlogic} 1.05n 0)
rmode modesrc mode 1k
vctl ctlsrc 0 pwl(0 0 6n 0 6.05n {vlogic})
rctl ctlsrc ctl 1k

* -40 DBM TONE FROM 50 OHM, 50 OHM LOAD
vin src 0 sin(0 6.3246m 60e9)
rsource src ant 50
rload rfout 0 50

.include cells/varsel.sp
.include cells/varsel_estimates.sp

xdut ant rfout ctl mode iref vcc 0 varsel

* Trapezoidal integration here: at 33 points a period, gear read the tone
* 0.4 dB above the S-parameter gain at tt, and trap reads 0.15 dB above it.
.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* 14 ns, 28,000 points: at ss_cold the TX tone still moved by 0.6% across a
* window that ended 4 ns after the CTL edge.
tran 0.5p 14n 0 0.5p
wrdata arm.txt v(rfout) v(src)
.endc
.end
