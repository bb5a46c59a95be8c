* Bias mirror: replicas at each stage's density, fed from IREF
.subckt varsel_bias iref vcc vb1 vb3h vb3l vcas1 vcas2 gnd

* REFERENCE AND MULTIPLIER
xqref iref iref gnd gnd npn13G2 Nx=1
xqm   pd   iref gnd gnd npn13G2 Nx=1
xmpd1 pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmpd2 pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 1 SOURCE, 2.5 X IREF
xmp1a vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1b vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1c vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1d vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1e vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 1 REPLICA
* Nx 1 against Q1's 20, at Q1's 0.25 mA a unit (npn13G2 table);
* 20 kohm matches the drop of Q1's 1 kohm base feed
xqr1 vb1 b1r gnd gnd npn13G2 Nx=1
xrr1 vb1 b1r gnd rppd w=0.5u l=38u
xcb1 vb1 gnd cap_cmim w=20u l=20u

* STAGE 2 SOURCES, 5 X IREF EACH
xmp3ha vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hb vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hc vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hd vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3he vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hf vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hg vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hh vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hi vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hj vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3la vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lb vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lc vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3ld vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3le vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lf vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lg vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lh vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3li vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lj vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 2 REPLICAS
* Nx 1 against 6 for Q3h and Q3l; Q3l's replica carries 6 x Rdeg
xqr3h vb3h b3hr gnd gnd npn13G2 Nx=1
xrr3h vb3h b3hr gnd rppd w=0.5u l=11.3u
xcb3h vb3h gnd cap_cmim w=20u l=20u
xqr3l vb3l b3lr e3lr gnd npn13G2 Nx=1
xrr3l vb3l b3lr gnd rppd w=0.5u l=11.3u
xrdr3l e3lr gnd gnd rppd w=0.667u l=0.8u
xcb3l vb3l gnd cap_cmim w=20u l=20u

* CASCODE BASES
* a small drop below VCC, so both devices of a cascode share the supply
xrcas1 vcc vcas1 gnd rppd w=0.5u l=7.4u
xrcas2 vcc vcas2 gnd rppd w=0.5u l=7.4u

* WIRE LOAD
cwiref iref gnd 5f
cwpd pd gnd 5f
.ends varsel_bias
