VARSEL noise figure, high gain across the band, then at 60 GHz in high and low gain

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

* A sweep of more than one point adds a second plot (its integrated noise),
* so the band sweep takes noise1 and noise2 and the 60 GHz points follow as
* noise3 and noise4. Renumber these with care, because a setplot to a missing
* plot leaves the last one current and the run goes on.
noise v(rfout) vin lin 15 57e9 64e9
setplot noise1
wrdata nf_hg_band.txt inoise_spectrum onoise_spectrum

noise v(rfout) vin lin 1 60e9 60e9 1
setplot noise3
wrdata nf_hg.txt inoise_spectrum onoise_spectrum
print all > nf_hg_sources.txt

alter vmode dc=0
noise v(rfout) vin lin 1 60e9 60e9
setplot noise4
wrdata nf_lg.txt inoise_spectrum onoise_spectrum
.endc
.end
