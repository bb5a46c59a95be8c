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
* Nx 14 at about 0.33 mA a unit, sized for base resistance, not current: its
* rb and collector noise reach the output through the admittance of mid.
* rbx + rbi + rbp of the pair about 2.0 + 6.5 + 1.6 ohm, against 33 ohm with
* the first cut's Nx 4 and series damping. Nx 20 gave no lower noise.
xq2a c2 vcas mid gnd npn13G2 Nx=7
xq2b c2 vcas mid gnd npn13G2 Nx=7

* BASE FEED
* 1 kohm from the replica node; the replica carries 20 kohm so the drops match
xrb vb in gnd rppd w=1u l=3.7u

* CASCODE BASE DECOUPLING
* No resistor in Q2's base path at 60 GHz: xccas1 goes straight to the return.
* xccas2 behind 40 ohm is a parallel damping branch that xccas1 shunts at
* 60 GHz. It keeps K above 3 with three times the estimated return inductance,
* where two direct plates fall to K = 0.6 at ff_cold.
xccas1 vcas dec cap_cmim w=20u l=20u
xccas2 vcas ncas cap_cmim w=20u l=20u
* rppd is drawn at its least length of 0.5u, so the width rises to keep 40 ohm
xrcas ncas dec gnd rppd w=4.97u l=0.5u
.ends varsel_lna1
