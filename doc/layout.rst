Drawn core
==========

All five active leaves are drawn: the T/R switch varsel_trsw, the first
cascode stage varsel_lna1, the second stage varsel_lna2, the bias mirror
varsel_bias and the gain-mode cell varsel_gainmode. Only the coils stay
schematic, as lumped Q = 15 models outside the core. layout/core.py draws each leaf with gdstk into
build/gds/CELL.gds, from device cells that layout/devices.py takes from the
kit's PCells in KLayout (``make layout`` runs both). Every port is labelled
on metal in the top cell.

.. image:: plots/varsel_trsw_layout.png

The figure is made by ``make layout-plot`` (layout/plot.py).

Switch
------

The 16 sg13_lv_nmos instances (w = 14 um, ng = 7) sit in one row at a
4.10 um pitch. Odd strips are drain (ANT) and even strips source (SRC). Each
strip has Metal1 widened to 0.21 um, Metal2 and two Via1 only on its own
half of the active, with drain above the middle and source below it, so
that drain and source metal face each other on Metal1 alone. The drain
Metal2 rises to the ANT bus above the row, and the source Metal2 falls to
the source bus below it. Each instance's gates are joined by a poly bar on
the drain side, contacted over every gate, and a Metal1 wire runs under the
ANT bus to the instance's own rhigh gate feed. The 16 gate feeds end on the
CTL bar.

The source bus lies between the drain fingers and the Cres plates. The four
plates are placed symmetrically about the centre of the source riser, so
their feeds are equal. Each plate's Metal5 bottom plate continues into a
ground bar that ends in its own pin (ret1 to ret4). The bars are not joined
inside the leaf, because the estimates join them to gnd at the level above.

A substrate tie (Activ and pSD, 1.6 um by 65.4 um) runs under the source
bus along the whole row, at most 5.2 um from any N+ area. Its Metal1 is the
gnd pin and also takes the low ends of the rppd from SRC and the rhigh from
ANT. Cdc lies at the right end of the ANT bus, which reaches its top plate
on TopMetal1.

The cell is 104.7 um by 59.6 um (6238 um2).

Return path as drawn
--------------------

Lengths run along the current unless the width is given. x is along the
row, y across it.

.. list-table::
   :header-rows: 1

   * - Part
     - Layers
     - Width
     - Length
     - Vias
   * - Source strips to bus
     - Metal1 and Metal2 (lower half of the active), Metal2 below it
     - 0.21 um, 64 strips
     - 1.0 um over the active, then 1.0 um to the bus
     - 2 Via1 each
   * - Source bus and riser
     - Metal2 to Metal5
     - 6.0 um
     - 73.4 um along the row (4.0 um beyond each end)
     - 1836 each of Via2, Via3 and Via4, 516 TopVia1
   * - Source bus on TopMetal1
     - TopMetal1
     - 6.0 um
     - 87.0 um, the span of the plates
     -
   * - Plate feed, each plate
     - TopMetal1
     - 19.2 um
     - 5.0 um, bus edge to MIM edge
     -
   * - Cres plate, each
     - cap_cmim, Metal5 bottom plate 0.6 um beyond MIM
     - 20.4 um
     - 20.4 um, at a 22.2 um pitch (0.6 um between bottom plates)
     -
   * - Ground bar, each plate
     - Metal4 and Metal5
     - 19.2 um
     - 3.0 um beyond the bottom plate, ending in the ret pin
     - 280 Via4

The switch's reader in layout/drawn.py measures every part of this table
from the polygons of build/gds/varsel_trsw.gds (see Estimates from the
drawing below), so a change to the drawing moves the estimates.

Results
-------

Every figure below is from the runs named, on the GDS of ``make layout``.
``signoff run signoff/varsel_core.toml`` ends in SIGNOFF PASS, with DRC,
LVS, extraction, the isolation row at the four corners and the layout fault
passed (lock, LEF, rebuilt views and goals have nothing to judge). The
figures below are those of the switch's own runs while it was drawn, and
the whole arm's are in the README.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Command
   * - DRC, kit deck
     - no violation (density and antenna rules are not run by signoff on this cell)
     - ``signoff run signoff/varsel_core.toml --only drc,lvs,pex``
   * - LVS
     - match, 9 ports
     - same
   * - Extraction
     - 221.1 fF of wiring capacitance
     - same
   * - LU.b and wide-line spacing, own measure
     - no violation; closest wide pair 0.600 um (Metal5, between bottom plates, needs 0.6 um)
     - ``make kit-rules``

The largest couplings that the extraction reports
(build/extracted/varsel_trsw.spice, ``signoff extract
signoff/varsel_core.toml varsel_trsw``):

===========  ========
Nets         C (fF)
===========  ========
SRC to gnd   38.9
ANT to SRC   38.1
ANT to gnd   24.4
CTL to gnd   7.5
retN to gnd  6.0 to 6.8 each
OUT to gnd   5.6
===========  ========

The estimates take the ANT to SRC coupling off their Cds estimate (see
below). ANT to gnd (24.4 fF)
and SRC to gnd replace the 6 fF and 4 fF wire loads that the schematic
carried.

Transmit isolation of the extracted switch, with Lsh, Csh and the estimates
of the planned geometry (before the estimates read the drawing), each from ``signoff sim signoff/varsel_core.toml iso
--corner CORNER``:

=========  ==============  =======
Corner     Isolation (dB)  Limit
=========  ==============  =======
tt         19.45           15
ss_hot     17.76           15
ss_cold    18.97           15
ff_cold    20.48           15
=========  ==============  =======

``signoff sim signoff/varsel.toml iso --corner ss_hot --samples 0`` runs
the arm's configuration with the extracted switch and gives the same
17.76 dB.

Estimates from the drawing
--------------------------

``make estimates`` draws the switch, extracts it and runs
layout/estimates.py, which reads the switch's geometry from
build/gds/varsel_trsw.gds and the ANT to SRC coupling from
build/extracted/varsel_trsw.spice. It reads stage 1's cascode decoupling
(cas1) from build/gds/varsel_lna1.gds: the plates on the Metal5 bar that
ends in the dec pin, the bar beyond the bottom plate and the via stack down
to dec. Only xccas1 sits on that bar, because xccas2 reaches dec through its
damping resistor, so cas1 carries one plate (10.28 pH and 0.553 ohm at
60 GHz, against 5.15 pH for the two plates of the plan). The returns of
cas2 and vcc are not drawn and keep their planned geometry from
layout/geometry.toml. A drawn leaf without a reader stops the script, so
the plan never stands in for a drawn part. The generated file's header
names the source of every part.

The script is in three files. layout/physics.py holds the kit data and the
models of bars, vias, MIM plates and facing capacitance with its fringe.
layout/drawn.py holds the reader of each drawn leaf and of the extracted
coupling. layout/estimates.py builds the estimates from them and writes the
netlist.

The figures below are estimates of the drawn switch, as written into
cells/varsel_estimates.sp.

=============================================  ===================
Quantity                                       Estimate
=============================================  ===================
Rret, typical metal at 27 C                    101.3 mohm
Lret                                           0.36 pH
Loop resonance with the 20.4 um plates         60.41 GHz
Recommended square plate for 60 GHz            20.51 um
Cds, 127 strip pairs and the buses             21.99 fF
ANT to SRC in the extraction                   38.08 fF
Cds carried (remainder)                        0 fF
=============================================  ===================

Of Rret, 70.3 mohm is the two Via1 on each of the 64 source strips, which
carry the whole strip current because the source Metal1 stops at the edge
of the active. The plan counted no via there. The riser adds 19.0 mohm,
the source strips 9.6 mohm, the ground bars 1.7 mohm and the source bus
0.7 mohm.

The Cds estimate counts only the strips' Metal1, which faces over the
whole 2.0 um active at a 0.325 um gap (16.85 fF), and the two buses
(5.14 fF). It is below the extracted coupling, so no Cds is carried. Its
uncertainty is taken as its own top-face fringe term (7.21 fF) either way,
because the method leaves out a bottom-face fringe of about the same size
and can overstate the top one where layers above shield it. Even the high
end (29.2 fF) stays below 38.08 fF, so the remainder is zero at both ends
and ``make cds-bounds`` gives the same S11 at both (runs/cds_bounds.md).
The shortfall against Magic is coupling that the method does not model,
for example between a drain strip's Metal2 and the source Metal1 beside
it, which lie on different layers.

Figures of ``signoff sim signoff/varsel.toml BENCH --corner CORNER
--samples 0``, extracted switch, schematic rest. The first column carries
the estimates of the planned geometry, with the full 38.6 fF Cds added to
the extracted coupling. The second carries the estimates of the drawn
switch.

=============================  ============  ============  =======
Figure                         Plan          Drawn         Limit
=============================  ============  ============  =======
iso, ss_hot (dB)               17.76         17.52         >= 15
sp hg_s11, ss_hot (dB)         -3.31         -6.50         <= -8
sp lg_s11, ss_hot (dB)         -3.43         -6.85         <= -8
sp hg_s11, ff_cold (dB)        -4.61         -7.90         <= -8
sp lg_s11, ff_cold (dB)        -4.64         -7.78         <= -8
sp hg_gain, ss_hot (dB)        16.26         17.28         >= 12
nf hg_nf, ss_hot (dB)          7.76          6.57          <= 7.5
nf lg_nf, ss_hot (dB)          9.17          8.04
=============================  ============  ============  =======

S11 then missed at ss_hot, ss_cold (high gain, -7.32 dB) and ff_cold,
because the input match was tuned on the schematic switch and the
extraction adds 24.4 fF from ANT and 38.9 fF from SRC to ground in place of
the 6 fF and 4 fF wire loads. Lsh and Lin were retuned to 58 pH and 114 pH
with stage 1 extracted too, and the signoff run's figures are in the
README.

Stage 1
-------

varsel_lna1 is 56.6 um by 46.2 um. Q1's four Nx 5 instances sit in a row at
the bottom and Q2's two Nx 7 halves directly above, sharing Q1's substrate
ring, whose lower side is contacted as the tie (147 contacts, about 10 um
from the farthest N+). mid is four 0.8 um Metal2 straps, one a Q1, with the
collector joins on Metal1. e1 is a Metal4 sheet of 48.9 um by 5.7 um under
the row, landed on each emitter through Metal3. in and vb enter at the left
edge, c2 leaves at the right, e1 at the bottom and dec at the top.

The two decoupling plates sit over Q2's halves, xccas1 over Q2a and xccas2
over Q2b. A TopMetal1 feed 18.8 um wide joins each to a vcas sheet of
Metal5 and TopMetal1, which risers at both ends of the Q2 row feed. Each
plate's Metal5 bottom plate continues 3.9 um into a bar with a Metal1 to
Metal5 stack (234 vias a level over 18.8 um by 3.0 um) at its far end.
xccas1's stack is the dec pin, not joined to gnd, and xrcas bridges the
3.0 um gap to xccas2's stack. The kit's rppd takes no length under 0.5 um,
so xrcas is w = 4.97 um, l = 0.5 um, the same 40 ohm.

The extraction (``signoff extract signoff/varsel_core.toml varsel_lna1``)
puts 15.8 fF on mid, 7.3 fF on in and on c2, and 25.1 fF on vcas. Most of
mid's share is the PCells' own metal. With this leaf extracted and the
switch still schematic, hg_nf at ss_hot moved from 5.875 to 6.000 dB.

Layout fault
------------

tests/faults/joined_plate_returns.patch joins the far ends of the four
ground bars with one Metal5 rail, a slip that a return meant to be short
and wide invites. LVS then finds ret1 to ret4 shorted, while DRC still passes. The faults
check of ``signoff run signoff/varsel_core.toml`` plants it and sees LVS
fail.

Bias mirror
-----------

.. image:: plots/varsel_bias_layout.png

varsel_bias is 153.5 um by 64.3 um (9867 um2). Its bipolar devices stand
in one row of 26 npn13G2 (Nx 1) at a 5.8 um pitch, so that neighbours share
their substrate rings. The contacted lower side of the rings is the
substrate tie and carries gnd. Left to right the row holds a dummy, the four
stage-1 replicas, the Q3l replica, the two Q3h replicas, a dummy, the
sixteen reference (R) and mirror (M) devices, and a dummy. The sixteen are
placed in the order

    R M M R  R M M R  R M M R  R M M R

so both groups have their centroid at the centre of the sixteen. Each
dummy has its collector, base and emitter on gnd, and cells/varsel_bias.sp
holds the three as shorted instances, which LVS drops.

Each of the sixteen has its own 15 um rppd straight below its emitter, and
the lower heads land on the gnd rail. The collectors rise on Metal2 to
five Metal3 buses between the row and the PMOS (iref, pd, vb1, vb3h and
vb3l, bottom first). The bases of the sixteen are joined along the row,
and every reference device also ties its base to the iref bus.

The 51 hv PMOS units are one pmosHV PCell of 51 gates of 20 um by 1 um in
one n-well, so the diode and all three sources share finger size,
orientation and well. The drain strips are assigned as below, with the
diode in the middle. The last strip drains only the last gate.

======  ================================================
Strips  Drain
======  ================================================
1-5     vb1
6-10    vb3h
11-12   vb3l
13      pd (diode, also on the gate bar)
14-15   vb3l
16-20   vb3h
21-25   vb1
26      vb3l
======  ================================================

The drains fall on Metal2 to their buses, and the sources rise on Metal1
to an ntap1 above the fingers. The gates are joined by a contacted poly bar
under the active. A second ntap1 runs under that bar, so that no part of
the 20 um fingers is more than 20 um from a well tie (LU.a).

Each replica group has its base feed under one of its devices, reached
from its own bus by a Metal4 strap that crosses the row. The emitters of
the stage-1 and Q3h replicas are joined by Metal3 bars under the row. Their
emitter resistors are 46 um and 69 um wide, so they lie under the gnd rail,
with one head inside the rail and the other under a Metal2 and Metal3 bar
that rises to the emitter bar. Q3l's 327 ohm resistor sits directly under
its emitter.

xcb1, xcb3h and xcb3l stand over the replicas. Their bottom plates are one
Metal5 sheet, tied to the gnd rail by a Metal4 riser at the left edge, and
each top plate is reached from its bus through Metal4, Metal5 and
TopMetal1. xcbal stands beside xcb3l, with its top plate joined to xcb3l's
on TopMetal1 and its bottom plate on pd. xrcas1 and xrcas2 lie above the
upper well tie, each with its vcc head on the tie's Metal1.

======  =========  =================================
Port    Layer      Place
======  =========  =================================
iref    Metal3     right end of the iref bus
vb1     Metal3     right end of the vb1 bus
vb3h    Metal3     right end of the vb3h bus
vb3l    Metal3     right end of the vb3l bus
vcc     Metal1     left end of the upper well tie
vcas1   Metal1     free head of xrcas1
vcas2   Metal1     free head of xrcas2
gnd     Metal1     right end of the gnd rail
======  =========  =================================

Sizes changed for the PCells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rppd PCell takes no length under 0.5 um, and a width must lie on
the 5 nm grid. Three emitter resistors were therefore moved to the nearest
legal size with the same resistance, by the model's sheet and end
resistance.

=======  ===================  =====================  ==========
Device   Was                  Drawn                  Resistance
=======  ===================  =====================  ==========
xrer1    w 40 um, l 0.4 um    w 45.98 um, l 0.5 um   4.35 ohm
xrer3h   w 60 um, l 0.4 um    w 68.965 um, l 0.5 um  2.90 ohm
xrer3l   w 0.667 um, l 0.575  w 0.675 um, l 0.585    327 ohm
=======  ===================  =====================  ==========

Each is within 0.02% of its old value at typical sheet resistance. At wcs
and bcs the new split between sheet and end resistance moves xrer1 and
xrer3h by up to 0.6%.

Results
~~~~~~~

``signoff run signoff/varsel_core.toml --only drc,lvs,pex`` passes DRC,
LVS and extraction on all five leaves, as does the whole run in
``make test``.

=============================  ==================================================
Check                          Result
=============================  ==================================================
DRC, kit deck                  no violation
LVS                            match, 8 ports, 3 shorted dummies dropped
Extraction                     471.8 fF of wiring capacitance
LU.b and wide-line spacing     no violation (``make kit-rules``)
=============================  ==================================================

The largest couplings in build/extracted/varsel_bias.spice are pd to vcc
(135.9 fF, mostly the gate bar over the well), e3hr to gnd (27.4 fF), pd to
vb1 (25.2 fF), e1r to gnd (21.1 fF) and iref to gnd (19.2 fF). pd meets
vb3h with 14.5 fF and vb3l with 8.5 fF. That adds about 6 fF of net drain
to gate coupling toward vb3h at a MODE edge, against the 31 fF of xcbal.
The 40 ns bias deck that showed 4 ns settling after a MODE edge was not
rerun on the extracted block. The arm bench on it reads the tone within 5%
of its low-gain value 1.8 to 2.3 ns after the edge over the four corners.

Bias bench, ``signoff sim signoff/varsel.toml bias --corner CORNER
--samples 0``, with the other leaves as drawn. The first figure is the
schematic bias block before these changes, the second the extracted one.

=======  ===============  ===============  ===============  ===============
Corner   HG power (mW)    Stage 1 (mA)     HG stage 2 (mA)  LG stage 2 (mA)
=======  ===============  ===============  ===============  ===============
tt       21.496, 21.496   5.1253, 5.1252   3.0419, 3.0419   2.6341, 2.6335
ss_hot   19.915, 19.922   4.9386, 4.9414   2.9573, 2.9584   2.5783, 2.5787
ss_cold  20.145, 20.148   5.0517, 5.0528   2.9723, 2.9727   2.6069, 2.6067
ff_cold  23.055, 23.040   5.2809, 5.2754   3.1171, 3.1152   2.6623, 2.6605
=======  ===============  ===============  ===============  ===============

The least Vce in either mode is unchanged to 0.1 mV at every corner
(0.8306, 0.8114, 0.8237 and 0.8247 V).

Over 20 mismatch samples the figures move more, because the kit draws each
instance's mismatch in netlist order and the extracted netlist lists the
bias devices in another order. The same schematic with its device lines
reversed moves them as much.

==================================  ================  ================  ==================
Figure, 20 samples                  Schematic         Extracted         Reversed schematic
==================================  ================  ================  ==================
HG power at tt (mW)                 19.60 to 23.49    20.38 to 22.68    20.11 to 23.18
Gain step at ss_hot (dB)            8.36 to 10.86     8.15 to 10.80     7.89 to 10.87
Gain step sigma at ss_hot (dB)      0.665             0.680             0.698
==================================  ================  ================  ==================

The worst gain step is sample 16 in all three. The gain_step_mismatch row
(at least 8 dB) is met on the extracted block, but its margin depends on
which draw lands on which device, and the reversed schematic misses it.

Stage 2
-------

.. image:: plots/varsel_lna2_layout.png

varsel_lna2 is 114.6 um by 56.8 um (6505 um2 by the signoff run's area
figure).

Placement and matching
~~~~~~~~~~~~~~~~~~~~~~

- **One row of npn13G2 PCells** with shared substrate rings, left to right:
  Q3h (three Nx 2 units), Q3l (three Nx 2 units), Q4 (two Nx 2 units) and
  the bleed (one Nx 4). Units of Nx 2 step by 7.65 um, so Q3h and Q3l are
  drawn alike, side by side, with the same collector, base and emitter
  wiring. Their currents are set by the bias block's replicas, not by a
  match between them, so the row keeps each device's units together rather
  than interleaving them; the gain step depends on the ratio of Q3h's to
  Q3l's current only through the bias block's common-centroid mirror.
- **mid** joins the collectors of Q3h, Q3l and the bleed on Metal1 and a
  Metal2 band above the row, and falls to Q4's emitters in the gaps beside
  Q4. **c4**, Q4's collectors, is on Metal2 only over the strips and a
  Metal3 band above them, because a Metal2 band beside the emitter bands
  put 1 fF more on c4; a Metal3 riser takes c4 up to the output match.
- **Emitters**: Q3h's on a Metal3 sheet (e2), Q3l's on a smaller one (el),
  with Rdeg turned 90 degrees between the two in the gap under Q3h and Q3l.
- **Under the row**: the interstage coupling xcich and the low-gain drive
  (xcdrv, the ten-gate switch xmdrv with alternate strips to sw and swo,
  xrdrv, xrswo, xrsw and xcblk), with vbl on Metal2 to the switch's gate
  and both base feeds, and vbh on Metal3 from xrbh to its pin beside vbl's.
  Q3l's 70 um divider xrgl runs along x under the drive, to a substrate tie
  along the south edge.
- **Cascode decoupling** under Q4 and the bleed: two 20 um plates on one
  Metal5 bar over one via stack, down to xrcas, with the dec pin at
  xrcas's far head. The cas2 return estimate is read from this drawing
  (layout/drawn.py, read_cas2).
- **Output match** above Q4: xrdamp beside the c4 riser, xcdamp to the vc
  pin, xcout1 on the riser and xcout2 beyond the tap pad.

=======  ==========  =================================
Port     Layer       Place
=======  ==========  =================================
in       Metal5      pad below xcich
e2       Metal3      left end of Q3h's emitter sheet
c4       Metal3      Q4's collector band
out      Metal5      at xcout2
tap      Metal5      pad between xcout1 and xcout2
vc       Metal5      left edge of xcdamp
vbh      Metal3      beside vbl's pin, at the drive switch's gate
vbl      Metal2      pad at the drive switch's gate
vcas     Metal3      Q4's base exit
dec      Metal1      far head of xrcas
gnd      Metal1      substrate ring of the row
=======  ==========  =================================

The schematic's wire loads (4 fF on in, mid, c4 and tap, 2 fF on sw) are
removed, since the leaf is now extracted.

Results
~~~~~~~

=============================  ==================================================
Check                          Result
=============================  ==================================================
DRC, kit deck                  no violation
LVS                            match, 34 devices, 22 nets and 11 ports
Extraction                     153.9 fF of wiring capacitance
LU.b and wide-line spacing     no violation (``make kit-rules``)
=============================  ==================================================

DRC, LVS and extraction are from ``signoff run signoff/varsel_core.toml``
with all five leaves. The extraction
(build/signoff/varsel_core/netlists/varsel_lna2.spice) puts, in all, 7.2 fF
on c4 (3.3 fF to gnd and 2.5 fF to mid), 4.1 fF on in, 2.7 fF on tap,
25.2 fF on mid (10.8 fF to gnd, 4.0 fF to el and 3.6 fF to e2), 11.4 fF on
e2 and 10.3 fF on sw (5.7 fF of it to swo). c4 carries about 3 fF more than
its estimate, and the high-gain band moved down by about 2 GHz (next
table).

The sp bench at ss_hot (``signoff sim signoff/varsel.toml sp --corner
ss_hot --samples 0``, the other drawn leaves extracted in all three): stage
2's schematic with its wire loads, the extracted stage 2 with the coils as
they were, and the extracted stage 2 with the coils retuned (Lc1 70.5 pH,
Le2 41.5 pH, Lc2 220 pH, Lout 197 pH, Lin 108 pH).

=====================  ==========  =============  ==================
Figure                 Schematic   Extracted      Extracted, retuned
=====================  ==========  =============  ==================
hg_gain_db             17.54       16.65          17.14
hg_band_min_db         15.42       14.17          15.18
hg_band_spread_db      2.66        3.62           2.39
hg_peak_ghz            57          55             57.5
hg_s22_db              -17.70      -11.85         -11.95
lg_s22_db              -18.78      -10.61         -12.53
gain_step_db           11.44       11.87          11.24
=====================  ==========  =============  ==================

At ff_cold the retuned arm peaks at 63.5 GHz with a spread of 2.74 dB.
S22 lost about 6 dB at ss_hot from the schematic to the drawing: the
extracted c4 and tap detune the output match, and the retune holds it
under -10 dB at every corner (-10.75 dB worst, ff_cold, in the clean-clone
signoff run of 2026-12-25, extracted) rather than bringing it back.

Gain-mode cell
--------------

.. image:: plots/varsel_gainmode_layout.png

varsel_gainmode is 10.4 um by 10.3 um (107 um2). xmnl (one gate of 3.9 um)
stands to the left of xmnh (seven gates of 2.05 um), both sg13_lv_nmos
PCells with the bottoms of their active on one line. Every source strip
falls on Metal2 to a 3.0 um Metal2 ground bus under the pair, and the
substrate tie (Activ and pSD, 1.6 um by 9.4 um, 75 contacts) lies under that
bus, joined to it by a Via1 array. The farthest N+ is the top of xmnl, 6.1 um
from the tie (LU.b asks for 20 um).

xmnh's drain strips rise on Metal2 to the vb3h bus above it. Its gates are
joined by a contacted poly bar over the drain end of the active, and the
Metal1 of that bar runs left into xmnl's drain strip, which is vb3l. xmnl's
drain rises on Metal2 to the vb3l bus, and its gate is contacted above the
active and reached from the mode pin on Metal1.

The lines are sized for the kit's average DC current densities (1 mA/um on
Metal1, 2 mA/um on Metal2, 0.4 mA a via, from the kit's technology LEF),
with xmnl sinking about 0.6 mA and xmnh about 1.3 mA:

- Every strip has Metal1 and Metal2 over its whole length, 0.21 um wide,
  with a Via1 every 0.41 um (5 on xmnh's strips, 9 on xmnl's). Beyond the
  active, where no strip of the other net lies beside it, the Metal2 widens
  to 0.5 um. A strip of xmnh carries at most 2/7 of 1.3 mA (0.37 mA).
- xmnl's two strips, which carry the whole 0.6 mA, are widened by 0.2 um
  outward beyond the active, to 0.41 um of Metal1 and Metal2.
- The vb3h bus is 2.0 um wide, the vb3l bus 1.0 um and the ground bus
  3.0 um.

======  =========  ===================================
Port    Layer      Place
======  =========  ===================================
mode    Metal1     left edge, at the level of xmnl's gate
vb3l    Metal2     left end of the vb3l bus
vb3h    Metal2     right end of the vb3h bus
gnd     Metal2     right end of the ground bus
======  =========  ===================================

The schematic's 3 fF wire load on mode is removed, since the leaf is now
extracted.

Results
~~~~~~~

=============================  ==================================================
Check                          Result
=============================  ==================================================
DRC, kit deck                  no violation
LVS                            match, 2 devices and 4 ports
Extraction                     9.29 fF of wiring capacitance
LU.b and wide-line spacing     no violation (``make kit-rules``)
=============================  ==================================================

DRC, LVS and extraction are from ``signoff run signoff/varsel_core.toml
--only drc,lvs,pex``. The extraction
(build/signoff/varsel_core/netlists/varsel_gainmode.spice) puts 4.8 fF on vb3h, 3.2 fF on vb3l and 0.6 fF on mode to gnd, and 0.5 fF
between vb3h and vb3l. It lists xmnh as its seven 2.05 um gates.

The benches with the extracted cell, against the same benches with the
gain-mode cell's schematic (``signoff sim signoff/varsel.toml BENCH --corner
CORNER --samples 0``, the other drawn leaves extracted in both):

=====================================  ==============  ==============
Figure                                 Schematic       Extracted
=====================================  ==============  ==============
bias tt, hg_power_mw                   21.496          21.496
bias tt, lg_power_mw                   20.61           20.61
bias tt, lg_stage2_ma                  2.5978          2.5978
bias tt, lg_vce_min_v                  0.8324          0.8324
arm ss_hot, hg_gain_db                 17.679          17.679
arm ss_hot, lg_gain_db                 6.7343          6.7339
arm ss_hot, mode_settle_ns             3.0638          3.0696
arm ss_hot, mode_ring_peak_mv          0.0674          0.0671
=====================================  ==============  ==============

Every other figure of both benches agrees to the digits printed. The
largest move is the settling after the MODE edge, 0.2% slower.
