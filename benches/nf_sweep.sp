VARSEL noise figure from 50 to 70 GHz, high gain then low gain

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

* NOISELESS TERMINATIONS
* The post script adds the source's own 4kT0R at 290 K, whatever the corner temperature.
vin src 0 dc 0 ac 1
rsource src ant 50 noisy=0
rload rfout 0 50 noisy=0

.include cells/varsel.sp
.include cells/varsel_estimates.sp

xdut ant rfout ctl mode iref vcc 0 varsel

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=10
noise v(rfout) vin lin 41 50e9 70e9
setplot noise1
wrdata nf_sweep_hg.txt inoise_spectrum onoise_spectrum
alter vmode dc=0
noise v(rfout) vin lin 41 50e9 70e9
setplot noise3
wrdata nf_sweep_lg.txt inoise_spectrum onoise_spectrum
.endc
.end
