* Shunt T/R switch with series-resonated return
.subckt varsel_trsw ant out ctl src ret1 ret2 ret3 ret4 gnd

* SHUNT FINGERS
* 16 x 14 um, 224 um in all. Switch table: Ron*W 0.812 ohm mm and Coff 0.512 fF/um
* at ss_hot and 1.14 V, so 3.6 ohm and 115 fF before Cds (Ron*Coff 0.42 ps)
xm1  ant g1  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm2  ant g2  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm3  ant g3  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm4  ant g4  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm5  ant g5  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm6  ant g6  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm7  ant g7  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm8  ant g8  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm9  ant g9  src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm10 ant g10 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm11 ant g11 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm12 ant g12 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm13 ant g13 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm14 ant g14 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm15 ant g15 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xm16 ant g16 src gnd sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u

* GATE FEEDS
* 14 kohm a gate keeps it floating at RF (1/wCg is about 190 ohm for 14 um)
xrg1  ctl g1  gnd rhigh w=0.5u l=5u
xrg2  ctl g2  gnd rhigh w=0.5u l=5u
xrg3  ctl g3  gnd rhigh w=0.5u l=5u
xrg4  ctl g4  gnd rhigh w=0.5u l=5u
xrg5  ctl g5  gnd rhigh w=0.5u l=5u
xrg6  ctl g6  gnd rhigh w=0.5u l=5u
xrg7  ctl g7  gnd rhigh w=0.5u l=5u
xrg8  ctl g8  gnd rhigh w=0.5u l=5u
xrg9  ctl g9  gnd rhigh w=0.5u l=5u
xrg10 ctl g10 gnd rhigh w=0.5u l=5u
xrg11 ctl g11 gnd rhigh w=0.5u l=5u
xrg12 ctl g12 gnd rhigh w=0.5u l=5u
xrg13 ctl g13 gnd rhigh w=0.5u l=5u
xrg14 ctl g14 gnd rhigh w=0.5u l=5u
xrg15 ctl g15 gnd rhigh w=0.5u l=5u
xrg16 ctl g16 gnd rhigh w=0.5u l=5u

* DC REFERENCE OF DRAIN AND SOURCE
* SRC returns through about 200 ohm, so the charge that a CTL edge puts on
* Cres drains in about 0.5 ns. At 60 GHz it sits across the resonated Cres
* branch (about 0.14 ohm), so its noise is shunted.
xrant ant gnd gnd rhigh w=0.5u l=20u
xrsrc src gnd gnd rppd w=1u l=0.8u

* CRES, FOUR PLATES
xcres1 src ret1 cap_cmim w=20.4u l=20.4u
xcres2 src ret2 cap_cmim w=20.4u l=20.4u
xcres3 src ret3 cap_cmim w=20.4u l=20.4u
xcres4 src ret4 cap_cmim w=20.4u l=20.4u

* DC BLOCK TO THE LNA
xcdc ant out cap_cmim w=20u l=20u
.ends varsel_trsw
