* Second cascode stage, split for two gain modes
.subckt varsel_lna2 in e2 c4 out vbh vbl vcas dec gnd rsl=0.01u cichw=4.81u ciclw=3.32u coutw=13.15u

* INTERSTAGE COUPLING
xcich in sh cap_cmim w={cichw} l={cichw}
xcicl in sl cap_cmim w={ciclw} l={ciclw}
xrsh sh bh gnd rppd w=10u l={rsl}
xrsl sl bl gnd rppd w=10u l={rsl}

* Q3H, HIGH GAIN, EMITTER TO LE2
xq3ha mid bh e2 gnd npn13G2 Nx=4
xq3hb mid bh e2 gnd npn13G2 Nx=4
xq3hc mid bh e2 gnd npn13G2 Nx=4

* Q3L, LOW GAIN, RDEG THEN LE2
xq3la mid bl el gnd npn13G2 Nx=4
xq3lb mid bl el gnd npn13G2 Nx=4
xq3lc mid bl el gnd npn13G2 Nx=4
xrdeg el e2 gnd rppd w=4u l=0.8u

* BASE FEEDS
xrbh vbh bh gnd rppd w=1u l=3.7u
xrbl vbl bl gnd rppd w=1u l=3.7u

* Q4, SHARED CASCODE
xq4a c4 vcas mid gnd npn13G2 Nx=4
xq4b c4 vcas mid gnd npn13G2 Nx=4

* CASCODE BASE DECOUPLING
xccas vcas ncas cap_cmim w=25u l=25u
xrcas ncas dec gnd rppd w=10u l=1.0u

* OUTPUT DC BLOCK
xcout c4 out cap_cmim w={coutw} l={coutw}

* WIRE LOAD
cwin in gnd 4f
cwmid mid gnd 4f
cwc4 c4 gnd 4f
.ends varsel_lna2
