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
* Nx 14 at about 0.33 mA a unit. Q2's base resistance, its emitter resistance
* and its collector noise reach the output through the admittance of mid, so
* Q2 is sized for a low base resistance rather than for the current:
* rbx + rbi + rbp of the pair about 2.0 + 6.5 + 1.6 ohm (model scaling),
* against 6.7 + 21 + 5.5 ohm and 15 ohm of damping in the first cut. Mid
* keeps its one short connection; Q1's collector is what loads it (about
* 22 - j20 ohm into Q1 alone at 60 GHz, tt). Nx 10 halves gave no lower noise
* and cost gain step (doc/failures.rst).
xq2a c2 vcas mid gnd npn13G2 Nx=7
xq2b c2 vcas mid gnd npn13G2 Nx=7

* BASE FEED
* 1 kohm from the replica node; the replica carries 20 kohm so the drops match
xrb vb in gnd rppd w=1u l=3.7u

* CASCODE BASE DECOUPLING
* two 20 um plates, as the estimates plan them. No resistor is in series with
* Q2's base: xccas1 ties it straight to the return. xccas2 with 40 ohm
* (xrcas) is a parallel damping branch, which xccas1 shunts at 60 GHz (0.4%
* of the added noise at tt). The branch keeps K above 3 at every corner with
* three times the estimated return inductance (15 pH), where two direct
* plates fall to K = 0.6 at ff_cold; the direct plate alone resonates with
* the return above 60 GHz, so the base stays capacitive there.
xccas1 vcas dec cap_cmim w=20u l=20u
xccas2 vcas ncas cap_cmim w=20u l=20u
xrcas ncas dec gnd rppd w=4u l=0.35u

* WIRE LOAD
cwin in gnd 4f
cwmid mid gnd 3f
cwc2 c2 gnd 4f
.ends varsel_lna1
