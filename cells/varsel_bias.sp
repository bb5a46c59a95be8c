* Bias mirror: replicas at each stage's density, fed from IREF
.subckt varsel_bias iref vcc vb1 vb3h vb3l vcas1 vcas2 gnd

* REFERENCE AND MULTIPLIER
* Eight Nx 1 each in common centroid, so the 10% area draw of each instance
* averages to about 3.5% at no cost in current. 8 kohm under each emitter
* drops 0.1 V, which cuts the area term to a fifth and averages the
* resistors' own spread over eight.
xqrefa iref iref erefa gnd npn13G2 Nx=1
xrerefa erefa gnd gnd rppd w=0.5u l=15u
xqrefb iref iref erefb gnd npn13G2 Nx=1
xrerefb erefb gnd gnd rppd w=0.5u l=15u
xqrefc iref iref erefc gnd npn13G2 Nx=1
xrerefc erefc gnd gnd rppd w=0.5u l=15u
xqrefd iref iref erefd gnd npn13G2 Nx=1
xrerefd erefd gnd gnd rppd w=0.5u l=15u
xqrefe iref iref erefe gnd npn13G2 Nx=1
xrerefe erefe gnd gnd rppd w=0.5u l=15u
xqreff iref iref ereff gnd npn13G2 Nx=1
xrereff ereff gnd gnd rppd w=0.5u l=15u
xqrefg iref iref erefg gnd npn13G2 Nx=1
xrerefg erefg gnd gnd rppd w=0.5u l=15u
xqrefh iref iref erefh gnd npn13G2 Nx=1
xrerefh erefh gnd gnd rppd w=0.5u l=15u
xqma pd iref ema gnd npn13G2 Nx=1
xrema ema gnd gnd rppd w=0.5u l=15u
xqmb pd iref emb gnd npn13G2 Nx=1
xremb emb gnd gnd rppd w=0.5u l=15u
xqmc pd iref emc gnd npn13G2 Nx=1
xremc emc gnd gnd rppd w=0.5u l=15u
xqmd pd iref emd gnd npn13G2 Nx=1
xremd emd gnd gnd rppd w=0.5u l=15u
xqme pd iref eme gnd npn13G2 Nx=1
xreme eme gnd gnd rppd w=0.5u l=15u
xqmf pd iref emf gnd npn13G2 Nx=1
xremf emf gnd gnd rppd w=0.5u l=15u
xqmg pd iref emg gnd npn13G2 Nx=1
xremg emg gnd gnd rppd w=0.5u l=15u
xqmh pd iref emh gnd npn13G2 Nx=1
xremh emh gnd gnd rppd w=0.5u l=15u

* PMOS MIRROR, 50 UA A 20 UM UNIT
xmpda pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmpdb pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 1 SOURCE, 10 X IREF
xmp1a vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1b vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1c vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1d vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1e vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1f vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1g vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1h vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1i vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1j vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1k vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1l vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1m vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1n vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1o vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1p vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1q vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1r vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1s vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp1t vb1 pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 1 REPLICA
* Four Nx 1 at Q1's 0.25 mA a unit, a fifth of Q1's 20. The base and emitter
* resistors are five times Q1's base feed and the series loss of Le1, so both
* drops match and stage 1 runs at 5 mA.
* The kit's rppd takes no length under 0.5 um, so xrer1 and xrer3h are
* 0.5 um long and widened to keep 4.35 and 2.90 ohm. xrer3l sits on the 5 nm
* grid at the same 327 ohm.
xqr1a vb1 b1r e1r gnd npn13G2 Nx=1
xqr1b vb1 b1r e1r gnd npn13G2 Nx=1
xqr1c vb1 b1r e1r gnd npn13G2 Nx=1
xqr1d vb1 b1r e1r gnd npn13G2 Nx=1
xrr1 vb1 b1r gnd rppd w=0.5u l=9.65u
xrer1 e1r gnd gnd rppd w=45.98u l=0.5u
xcb1 vb1 gnd cap_cmim w=20u l=20u

* STAGE 2 HIGH-GAIN SOURCE, 10 X IREF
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
xmp3hk vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hl vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hm vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hn vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3ho vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hp vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hq vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hr vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3hs vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3ht vb3h pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 2 LOW-GAIN SOURCE, 4.5 X IREF
* Q3l runs about 2.6 mA, so Rdeg drops 0.15 V and Q3l keeps 0.8 V at ss_cold.
xmp3la vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lb vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lc vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3ld vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3le vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lf vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lg vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3lh vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3li vb3l pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* STAGE 2 REPLICAS
* Q3h's two Nx 1 at 0.5 mA a unit carry three times its base feed and the
* loss of Le2. Q3l's single Nx 1 carries six times its base feed and six times
* Rdeg plus that loss. The 0.15 V of ballast cuts its area sensitivity to
* about an eighth.
xqr3ha vb3h b3hr e3hr gnd npn13G2 Nx=1
xqr3hb vb3h b3hr e3hr gnd npn13G2 Nx=1
xrr3h vb3h b3hr gnd rppd w=0.5u l=5.67u
xrer3h e3hr gnd gnd rppd w=68.965u l=0.5u
xcb3h vb3h gnd cap_cmim w=20u l=20u
xqr3l vb3l b3lr e3lr gnd npn13G2 Nx=1
xrr3l vb3l b3lr gnd rppd w=0.5u l=3.19u
xrer3l e3lr gnd gnd rppd w=0.675u l=0.585u
xcb3l vb3l gnd cap_cmim w=20u l=20u

* CASCODE BASES
* Each feed carries base current only. Q4's is 2.5 kohm because beta falls
* when hot, so its drop grows from about 13 mV at ss_cold, where Q3l needs the
* room, to about 28 mV at ss_hot, where Q4 does. Q2's is about 9.7 kohm: Nx 14
* sits about 35 mV higher on mid than Q2 of Nx 4 did, and the larger drop
* gives Q1 and Q2 about 0.9 V each at ss_hot and ss_cold.
xrcas1 vcc vcas1 gnd rppd w=0.5u l=18u
xrcas2 vcc vcas2 gnd rppd w=0.5u l=4.6u

* MODE EDGE BALANCE
* At a MODE edge 20 source drains swing one way and 9 the other. Their net
* gate-drain charge kicked pd by 7 mV, which settles in about 10 ns and held
* the stage currents 2 to 3% off 4 ns after the edge. 31 fF from vb3l returns
* the difference and leaves 0.5%.
xcbal vb3l pd cap_cmim w=4.5u l=4.5u

* ROW END DUMMIES
* The drawn bipolar row ends in a dummy at each side of the reference and
* mirror, and one more at the far end of the replicas. Every terminal is on
* gnd, so LVS drops them and they carry no current.
xqdum1 gnd gnd gnd gnd npn13G2 Nx=1
xqdum2 gnd gnd gnd gnd npn13G2 Nx=1
xqdum3 gnd gnd gnd gnd npn13G2 Nx=1
.ends varsel_bias
