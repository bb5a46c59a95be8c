VARSEL bias, supply power and stage currents in both gain modes

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rgrid vsrc vgrid 0.5
lgrid vgrid vcc 200p
iref 0 iref 100u
rref iref 0 1meg

* CONTROLS, MODE FALLS AT 4 NS AND RISES AT 40 NS
vmode modesrc 0 pwl(0 {vlogic} 4n {vlogic} 4.05n 0 40n 0 40.05n {vlogic})
rmode modesrc mode 1k
vctl ctlsrc 0 0
rctl ctlsrc ctl 1k

* QUIET 50 OHM PORTS
rsource ant 0 50
rload rfout 0 50

.include cells/varsel.sp
.include cells/varsel_estimates.sp

xdut ant rfout ctl mode iref vcc 0 varsel

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save vsrc iref xdut.c2 xdut.c4 xdut.e1 xdut.e2 xdut.xlna1.mid xdut.xlna2.mid xdut.xlna2.el vsup#branch @r.xdut.xlc1.rloss[i] @r.xdut.xlc2.rloss[i]
* Q3h's three units and Q3l's are merged in the extracted stage 2 and keep no
* names, so their current is read in Le2, which carries Q3h's emitters and,
* through Rdeg, Q3l's. The bleed is one device and keeps its name.
save xdut.xlna2.ebl @r.xdut.xle2.rloss[i] @q.xdut.xlna2.xqbl.qnpn13g2[ic]
save xdut.vb3h xdut.vb3l
tran 5p 80n 0 5p
let psupply = -i(vsup)*v(vsrc)
let piref = 100u*v(iref)
let istage1 = @r.xdut.xlc1.rloss[i]
let istage2 = @r.xdut.xlc2.rloss[i]
let vce1 = v(xdut.xlna1.mid)-v(xdut.e1)
let vce2 = v(xdut.c2)-v(xdut.xlna1.mid)
let vce3h = v(xdut.xlna2.mid)-v(xdut.e2)
let vce3l = v(xdut.xlna2.mid)-v(xdut.xlna2.el)
let vce4 = v(xdut.c4)-v(xdut.xlna2.mid)
let vcebl = v(xdut.xlna2.mid)-v(xdut.xlna2.ebl)
let ie2 = @r.xdut.xle2.rloss[i]
let ibleed = @q.xdut.xlna2.xqbl.qnpn13g2[ic]
let vb3h = v(xdut.vb3h)
let vb3l = v(xdut.vb3l)
wrdata bias.txt psupply piref istage1 istage2 vce1 vce2 vce3h vce3l vce4 vcebl ie2 ibleed vb3h vb3l
.endc
.end
