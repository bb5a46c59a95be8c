* First cascode stage
.subckt varsel_lna1 in e1 c2 vb vcas dec gnd

* Q1, COMMON EMITTER
* Nx 20 at about 4.5 mA. npn13G2 table: NFmin 1.60 dB (tt) and 2.44 dB (ss_hot)
* at 0.25 mA a unit, within 0.01 dB of its best density; Ropt about 20 ohm
xq1a mid in e1 gnd npn13G2 Nx=5
xq1b mid in e1 gnd npn13G2 Nx=5
xq1c mid in e1 gnd npn13G2 Nx=5
xq1d mid in e1 gnd npn13G2 Nx=5

* Q2, CASCODE
* Nx 4 at 1.1 mA a unit, no larger than the current needs
* (npn13G2 table: fT about 250 GHz at ss_hot near this density)
xq2a c2 vcas mid gnd npn13G2 Nx=2
xq2b c2 vcas mid gnd npn13G2 Nx=2

* BASE FEED
* 1 kohm from the replica node; the replica carries 20 kohm so the drops match
xrb vb in gnd rppd w=1u l=3.7u

* CASCODE BASE DECOUPLING
* two 20 um plates, as the estimates plan them; 15 ohm in series damps the
* base return near 100 GHz
xccas1 vcas ncas cap_cmim w=20u l=20u
xccas2 vcas ncas cap_cmim w=20u l=20u
xrcas ncas dec gnd rppd w=10u l=0.3u

* WIRE LOAD
cwin in gnd 4f
cwmid mid gnd 3f
cwc2 c2 gnd 4f
.ends varsel_lna1
