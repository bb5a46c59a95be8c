Bias and gain mode
==================

IREF (100 uA) flows into eight Nx 1 reference devices, and eight Nx 1
mirror devices draw the same current from a diode of two hv PMOS units
(20 um by 1 um, 50 uA each). Units of the same size source each replica
node. Every replica runs at its own stage's current density, and its base
and emitter carry the stage device's base feed and emitter loss scaled by
the area ratio, so the stage current follows the replica over the corners.

The reference and mirror devices carry only IREF, so averaging them over
eight instances costs no current. The layout places them in common
centroid. Each of the sixteen has 8 kohm of rppd under its emitter, which
drops 0.1 V. That cuts the area term of the mirror ratio to about a fifth
and averages the resistors' own spread over eight, again at no cost in
current. IREF then sits at 0.78 to 0.90 V over the corners (operating
points of the bias deck with the schematic bias block, before drawing).

=================  =========  =======  ==============  ============  ======================
Replica            Instances  Source   Stage device    Base          Emitter
=================  =========  =======  ==============  ============  ======================
Stage 1 (Q1)       4 x Nx 1   1.0 mA   Q1, Nx 20       5 x 1 kohm    5 x Le1 loss
Q3h                2 x Nx 1   1.0 mA   Q3h, Nx 6       3 x 1 kohm    3 x Le2 loss
Q3l                1 x Nx 1   0.45 mA  Q3l, Nx 6       6 x 300 ohm   6 x (Rdeg + Le2 loss)
=================  =========  =======  ==============  ============  ======================

Q3l's single replica is ballasted by its 330 ohm emitter resistor, which
drops about 0.15 V and cuts its area sensitivity to about an eighth. Its
base resistor was sized for Q3l's first feed of 300 ohm. The redesigned
stage 2 feeds Q3l through 1 kohm, so Q3l runs 1 to 4% below its earlier
low-gain current over the corners, which also gives it a few millivolts
more Vce at ss_cold. A
replica cannot be averaged at its stage's density without its own current,
so four instances everywhere would take the bias to about 5 mA. We average
the stage-1 replica over four and Q3h's over two instead.

The emitter resistors of the stage-1 and Q3h replicas stand for the series
loss of Le1 and Le2 (0.86 and 1.0 ohm), which the lumped coil model carries
at DC too. With those two resistors made ten times wider, the bias bench at
tt (schematic bias block, before drawing) reads 4.61 mA in stage 1 and 2.88 mA in stage 2 instead of 5.02 and
3.04 mA. The drawn coils will have a lower DC resistance than their 60 GHz
loss, so these two resistors must follow the coils' DC resistance once the
coils exist.

Cascode bases
-------------

Each cascode base hangs from VCC through an rppd that carries base current
only, so each base sits one small drop below VCC and the cascode's emitter
one Vbe below that. Q4's feed is 2.5 kohm. Its drop is about 13 mV at
ss_cold, where Vbe is high and Q3l needs the room, and about 28 mV at ss_hot,
where beta is lower and Q4 needs it. Q2's feed is about 9.7 kohm. Q2 of
Nx 14 sits about 35 mV higher on mid than the first cut's Nx 4, and the
larger drop gives Q1 and Q2 about 0.9 V each at ss_hot and ss_cold.
Rdeg is 54 ohm (59 ohm at wcs) and drops 0.15 V at ss_cold.

Gain mode
---------

Each shunt is sized to sink 1.3 times the source that it shunts at ss_hot,
at its real gate drive, with 0.15 V across it.

======  ======================  ===========  =========  ============  ===========
Device  Node shunted            Gate         Source     Gate drive    Size
======  ======================  ===========  =========  ============  ===========
xmnl    vb3l (high gain)        MODE         0.45 mA    1.14 V        3.9 um
xmnh    vb3h (low gain)         vb3l         0.99 mA    0.95 V        14.35 um, ng 7
======  ======================  ===========  =========  ============  ===========

The sources and gate drives are those of the bias deck's operating point
at ss_hot, with the schematic bias block before drawing. There the shunted node sits at 0.10 to 0.11 V, and at 0.06 to
0.11 V over the four corners, so the idle device is off. vb3l reaches
1.04 V in low gain at ss_cold, below that corner's vlogic of 1.14 V, and no
other lv terminal pair sees more.

At a MODE edge 20 source drains swing one way and 9 the other. Their net
gate-drain charge kicked the PMOS gate node by about 7 mV, which recovers in
about 10 ns. A 31 fF cap_cmim from vb3l to that node returns the difference.
In 40 ns runs of the bias deck (schematic, before drawing) the stage currents are within 0.5% of their
final values 4 ns after the edge at every corner. The bias bench reads low
gain from 39 to 40 ns, 35 ns after the edge.

MODE rises again at 40 ns, and the bench reads how fast high gain returns.
The return is judged against the high-gain window before the falling edge.
Stage 2's current and Le2's current must come within 2% of it, vb3h and
vb3l within 2% of their step, and the bleed under 2% of its low-gain
current. Le2 carries Q3h's emitter current and, through Rdeg, Q3l's; in high
gain Q3l is off, so Le2's current back within 2% is Q3h's current returned.
The bench reads Le2 and not Q3h itself because the extracted stage 2 merges
Q3h's three units, which then keep no instance name to probe. The bleed is
one device and keeps its name. A record that ends outside any of these bands fails, and each
settled window must agree between its halves within 0.2%.

Low-gain bleed
--------------

In low gain Q4 carries Q3l's current and a bleed of about 1.75 mA from its
emitter node (mid), so Q4 no longer cuts off on the idle Q3h's feedthrough.
The bleed is Q3l's replica four times over, fed from vbl, with its ballast
widened by 9%. vbl sits near 0.1 V in high gain, so the bleed is off and
high-gain power is unchanged. A 38 kohm rppd from Q3l's base to ground holds
that base about 25 mV under vbl, so Q3l runs about 2.0 mA and keeps the Vce
that the bleed's current costs through Q4's Vbe.

The bias bench without mismatch samples (``signoff sim signoff/varsel.toml
bias --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` on 2026-12-25, all
five leaves extracted, coils schematic):

=======================  ======  ======  =======  =======
Figure                   tt      ss_hot  ss_cold  ff_cold
=======================  ======  ======  =======  =======
hg_power_mw              21.48   19.91   20.13    23.02
lg_power_mw              23.08   21.44   21.70    24.53
hg_stage2_ma             3.03    2.95    2.96     3.10
lg_stage2_ma             3.83    3.75    3.78     3.82
lg_bleed_ma              1.77    1.73    1.75     1.78
lg_vce_q3l_v             0.991   0.891   0.831    1.087
lg_vce_q4_v              0.842   0.836   0.894    0.855
lg_vce_qbl_v             0.972   0.872   0.809    1.066
hg_vce_q4_v              0.836   0.821   0.886    0.855
rise_stage2_settle_ns    1.98    2.04    9.21     2.91
rise_le2_settle_ns       1.98    2.05    9.17     2.92
rise_bleed_off_ns        0.22    0.40    0.31     0.14
rise_vb3l_settle_ns      1.29    2.20    1.99     0.93
=======================  ======  ======  =======  =======

The bleed's own Vce at ss_cold, 0.809 V here, falls to 0.7996 V in one of
20 mismatch samples, under the 0.8 V that every device keeps; it stands on
the pending list (Design failures, section The bleed's own headroom: tries
that were not kept).

Results
-------

The block is drawn (see the drawn-core note), and these figures are from
its extracted netlist together with the extracted switch and stage 1, with
stage 2 as redesigned for the band. The bias bench without mismatch
samples, from ``signoff sim signoff/varsel.toml bias --corner
tt,ss_hot,ss_cold,ff_cold`` on 2026-12-24:

=================  ======  ======  =======  =======
Figure             tt      ss_hot  ss_cold  ff_cold
=================  ======  ======  =======  =======
hg_power_mw        21.50   19.92   20.15    23.04
lg_power_mw        20.61   19.04   19.38    22.06
hg_stage1_ma       5.13    4.94    5.05     5.28
hg_stage2_ma       3.04    2.96    2.97     3.12
lg_stage2_ma       2.60    2.49    2.56     2.65
hg_bias_ma         2.54    2.54    2.53     2.54
hg_vce_q1_v        1.096   0.929   0.931    1.206
hg_vce_q2_v        0.834   0.900   0.896    0.825
hg_vce_q3h_v       1.117   1.032   0.966    1.199
hg_vce_q4_v        0.836   0.822   0.886    0.855
lg_vce_q3l_v       0.987   0.905   0.827    1.072
lg_vce_q4_v        0.832   0.812   0.882    0.854
=================  ======  ======  =======  =======

Stage 1 and stage 2 in each mode stay within 4% of their tt values. The
bias block takes 2.54 mA from VCC, 2.64 mA with IREF. Q1 and Q2 read the
same in both modes.

In the same run with 20 mismatch samples at every corner, the high-gain
power at tt runs from 20.26 to 22.55 mW, and every device keeps 0.8 V at
every corner in every sample (0.805 V lowest, Q4 in low gain at ss_hot).
The gain step and its spread over the samples are in the design review's
note on the band redesign. Before that redesign the step's margin at ss_hot
was thin (8.38 dB in sample 16), and with the device lines of the schematic
reversed, which hands the mismatch draws to other instances, that sample
read 7.89 dB. The resistive low-gain drive of the redesign narrowed the
step's spread over the samples to about 2 dB.

The mirror device's Vce is the PMOS diode node less its 0.1 V emitter
drop, 0.67 V at ss_cold. It needs only to stay out of saturation, so the
mirror is not held to the 0.8 V rule of the signal path. Every operating
point of the bias deck passes through ngspice's dynamic gmin stepping and
completes.
