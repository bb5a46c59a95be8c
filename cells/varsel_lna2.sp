* Second cascode stage, split for two gain modes
.subckt varsel_lna2 in e2 c4 out tap vc vbh vbl vcas dec gnd

* INTERSTAGE COUPLING
* 125 fF, so Q3h's input rather than the coupling sets the interstage load.
* A smaller coupling lifts the load toward the tank and doubles the
* interstage swing that stage 1 must take in low gain.
xcich in bh cap_cmim w=9u l=9u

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
* 1 kohm to each base carries only base current. Q3l's replica was sized
* for a 300 ohm feed, so Q3l runs 1 to 4% low in low gain.
xrbh vbh bh gnd rppd w=1u l=3.7u
xrbl vbl bl gnd rppd w=1u l=3.7u
* About 38 kohm to ground holds Q3l's base about 25 mV under vbl in a fixed
* ratio, whatever beta is, so Q3l runs about 2.0 mA and keeps the 30 mV of
* Vce that the bleed costs through Q4's Vbe. A larger base feed would drop
* least at the cold corners, where Q3l needs the room.
xrgl bl gnd gnd rppd w=0.5u l=70u

* LOW-GAIN DRIVE
* In low gain vbl (about 1 V) turns the switch on, and the interstage drives
* Q3l through 45 fF, the switch and 33 ohm. That branch loads the interstage
* as Q3h does in high gain, so the interstage stays alike in both modes.
* Its resistance on top and Q3l's input below make a divider whose loss
* grows with the slow corner's resistance and falls with beta, the opposite of
* Q3h's gain, so the step holds within about 1 dB over the corners. In high
* gain the switch is off, and only its own capacitance hangs on the
* interstage.
xcdrv in sw cap_cmim w=5.5u l=5.5u
xmdrv sw vbl swo gnd sg13_lv_nmos w=20u l=0.13u ng=10 as=4.228p ad=4.228p ps=26.98u pd=26.98u
xrsw sw gnd gnd rhigh w=0.5u l=10u
xrdrv swo drv gnd rppd w=6u l=0.5u
* Q3l's base rises about 0.9 V at the MODE edge, and the block capacitor
* carries that step onto the switch, which stays off until it decays. 2 kohm
* against 120 fF lets it decay in about 0.25 ns. With rhigh and 0.6 pF the
* transmit tone was still drifting 12 ns after the edge.
xrswo swo gnd gnd rppd w=0.5u l=3.5u
xcblk drv bl cap_cmim w=9u l=9u

* LOW-GAIN BLEED
* Q3l's replica four times over, fed from vbl, sinks about 1.75 mA from mid
* in low gain, so Q4 no longer cuts off on the idle Q3h's feedthrough. That
* is 1.3 mA on top of the 0.5 mA that Q3l's divider takes off, so Q4 carries
* about 3.8 mA. In high gain vbl sits near 0.1 V and the bleed is off.
xqbl mid bbl ebl gnd npn13G2 Nx=4
xrbbl vbl bbl gnd rppd w=2u l=3.19u
* the replica's ballast widened by 9%, since the divider pulls vbl down
xrebl ebl gnd gnd rppd w=2.95u l=0.585u

* Q4, SHARED CASCODE
xq4a c4 vcas mid gnd npn13G2 Nx=2
xq4b c4 vcas mid gnd npn13G2 Nx=2

* CASCODE BASE DECOUPLING
* two 20 um plates; 15 ohm in series, since 33 ohm let the output show
* negative resistance near 75 GHz at ff_cold. rppd at its least length, 0.5 um
xccas1 vcas ncas cap_cmim w=20u l=20u
xccas2 vcas ncas cap_cmim w=20u l=20u
xrcas ncas dec gnd rppd w=13.5u l=0.5u

* OUTPUT MATCH
* Two L sections, c4 to the tap coil (Lout) and the tap to RFOUT, because
* one section from the collector node holds S22 under -10 dB over only
* about 1.3 GHz either side of its centre. About 450 ohm across Lc2 de-Qs
* the node. It returns to vc through its own block capacitor, because the
* coil model's loss resistance also drops DC and would push about 27 uA of
* the stage current through it.
xrdamp c4 damp gnd rppd w=2u l=3.2u
xcdamp damp vc cap_cmim w=10u l=10u
xcout1 c4 tap cap_cmim w=2.56u l=2.56u
xcout2 tap out cap_cmim w=4.36u l=4.36u
.ends varsel_lna2
