VARSEL noise parameters from 57 to 64 GHz, nine source impedances, high gain then low gain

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

* NOISELESS TUNER AND LOAD
* The post script adds the source's own 4kT0R at 290 K, whatever the corner temperature.
vin src 0 dc 0 ac 1
rsource src tune 50 noisy=0
ltuner tune tunec 1p
ctuner tunec ant 1u
rload rfout 0 50 noisy=0

.include cells/varsel.sp
.include cells/varsel_estimates.sp

xdut ant rfout ctl mode iref vcc 0 varsel

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=10

* SOURCE TUNERS
* Series R (ohm), L (H) and C (F) of each source, from varsel.noiseparams.tuners(60e9):
* the match, then reflections of 0.4 and 0.6 around it at 60 GHz. Each record
* carries the values that ngspice ran with, and the fit takes the sources from
* those, so these lines are the only copy.
compose tuner_r values 50 116.6666667 36.20689655 21.42857143 36.20689655 62.56453647 14.48928789 14.48928789 62.56453647
compose tuner_l values 7.036193308e-18 7.036193308e-18 9.146836513e-11 7.036193315e-18 1e-15 2.200307609e-10 5.095681289e-11 1e-15 1e-15
compose tuner_c values 1e-06 1e-06 1e-06 1e-06 7.692404817e-14 1e-06 1e-06 1.380788123e-13 3.197808127e-14

* NOISE AT EACH SOURCE, HIGH GAIN THEN LOW GAIN
* A sweep of more than one point leaves its integrated noise as the current
* plot, so setplot previous goes back to the spectrum. Were that plot missing,
* frequency would be too, and the lets that follow would fail and void the run.
* Each pass ends by switching to low gain, for the lg pass that follows.
foreach mode hg lg
  let index = 0
  while index < length(tuner_r)
    alter rsource = tuner_r[index]
    alter ltuner = tuner_l[index]
    alter ctuner = tuner_c[index]
    noise v(rfout) vin lin 15 57e9 64e9
    setplot previous
    let ones = unitvec(length(frequency))
    let source_r = ones * @rsource[resistance]
    let source_l = ones * @ltuner[inductance]
    let source_c = ones * @ctuner[capacitance]
    let number = index + 1
    wrdata noise_{$mode}_{$&number}.txt inoise_spectrum source_r source_l source_c
    let index = index + 1
  end
  alter vmode dc=0
end
.endc
.end
