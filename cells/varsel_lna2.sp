* Second cascode stage, split for two gain modes
.subckt varsel_lna2 in e2 c4 out vbh vbl vcas dec gnd

* INTERSTAGE COUPLING
* 33 fF lifts Q3h's input toward the tank's own resistance; Q3l's 9.6 fF
* divides its drive, so the interstage load hardly moves between modes.
* Q3l's value centres the step's mismatch spread in 8 to 14 dB (ss_hot low,
* ff_cold high).
xcich in bh cap_cmim w=4.69u l=4.69u
xcicl in bl cap_cmim w=2.48u l=2.48u

* Q3H, HIGH GAIN, EMITTER TO LE2
* Nx 6 at about 2.9 mA, 0.5 mA a unit. npn13G2 table: fT 245 GHz (tt) and
* 185 GHz (ss_hot) there, against 134 GHz at 0.25 mA a unit
xq3ha mid bh e2 gnd npn13G2 Nx=2
xq3hb mid bh e2 gnd npn13G2 Nx=2
xq3hc mid bh e2 gnd npn13G2 Nx=2

* Q3L, LOW GAIN, RDEG THEN LE2
xq3la mid bl el gnd npn13G2 Nx=2
xq3lb mid bl el gnd npn13G2 Nx=2
xq3lc mid bl el gnd npn13G2 Nx=2
* about 54 ohm (59 at wcs), 0.15 V at the 2.6 mA of ss_cold
xrdeg el e2 gnd rppd w=4u l=0.56u

* BASE FEEDS
* 1 kohm to Q3h. Q3l's 300 ohm also loads its base behind Cic at 60 GHz and
* sets the low-gain drive, which centres the step between ss_hot and ff_cold.
* The replicas carry the same drops.
xrbh vbh bh gnd rppd w=1u l=3.7u
xrbl vbl bl gnd rppd w=1u l=0.88u

* Q4, SHARED CASCODE
xq4a c4 vcas mid gnd npn13G2 Nx=2
xq4b c4 vcas mid gnd npn13G2 Nx=2

* CASCODE BASE DECOUPLING
* two 20 um plates; 15 ohm in series, since 33 ohm let the output show
* negative resistance near 75 GHz at ff_cold. rppd at its least length, 0.5 um
xccas1 vcas ncas cap_cmim w=20u l=20u
xccas2 vcas ncas cap_cmim w=20u l=20u
xrcas ncas dec gnd rppd w=13.5u l=0.5u

* OUTPUT DC BLOCK
* 25 fF, the series arm of the output L match into 50 ohm
xcout c4 out cap_cmim w=4.05u l=4.05u

* WIRE LOAD
cwin in gnd 4f
cwmid mid gnd 4f
cwc4 c4 gnd 4f
.ends varsel_lna2
