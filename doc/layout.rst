Drawn core
==========

The T/R switch varsel_trsw is drawn. The first cascode stage and the bias
mirror are not drawn yet. layout/core.py draws each leaf with gdstk into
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

layout/estimates.py measures every part of this table from the polygons of
build/gds/varsel_trsw.gds (see Estimates from the drawing below), so a
change to the drawing moves the estimates.

Results
-------

Every figure below is from the runs named, on the GDS of ``make layout``.
``signoff run signoff/varsel_core.toml`` ends in SIGNOFF PASS, with DRC,
LVS, extraction, the isolation row at the four corners and the layout fault
passed (lock, LEF, rebuilt views and goals have nothing to judge).
``signoff run signoff/varsel.toml`` and ``make test`` were not run.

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
build/extracted/varsel_trsw.spice. The decoupling returns of cas1, cas2 and
vcc keep their planned geometry from layout/geometry.toml. Once
build/gds/varsel_lna1.gds exists, the script stops until a reader of its
cas1 decoupling is added to its DECOUPLING table, so the plan never stands
in for a drawn part. The generated file's header names the source of every
part.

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

S11 still misses at ss_hot, ss_cold (high gain, -7.32 dB) and ff_cold.
The input match was tuned on the schematic switch, and the extraction adds
24.4 fF from ANT and 38.9 fF from SRC to ground in place of the 6 fF and
4 fF wire loads. The match is not retuned here.

Layout fault
------------

tests/faults/joined_plate_returns.patch joins the far ends of the four
ground bars with one Metal5 rail, a slip that a return meant to be short
and wide invites. LVS then finds ret1 to ret4 shorted, while DRC still passes. The faults
check of ``signoff run signoff/varsel_core.toml`` plants it and sees LVS
fail.
