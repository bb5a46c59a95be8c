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
current. IREF then sits at 0.78 to 0.90 V over the corners.

=================  =========  =======  ==============  ============  ======================
Replica            Instances  Source   Stage device    Base          Emitter
=================  =========  =======  ==============  ============  ======================
Stage 1 (Q1)       4 x Nx 1   1.0 mA   Q1, Nx 20       5 x 1 kohm    5 x Le1 loss
Q3h                2 x Nx 1   1.0 mA   Q3h, Nx 6       3 x 1 kohm    3 x Le2 loss
Q3l                1 x Nx 1   0.45 mA  Q3l, Nx 6       6 x 300 ohm   6 x (Rdeg + Le2 loss)
=================  =========  =======  ==============  ============  ======================

Q3l's single replica is ballasted by its 330 ohm emitter resistor, which
drops about 0.15 V and cuts its area sensitivity to about an eighth. A
replica cannot be averaged at its stage's density without its own current,
so four instances everywhere would take the bias to about 5 mA. We average
the stage-1 replica over four and Q3h's over two instead.

The emitter resistors of the stage-1 and Q3h replicas stand for the series
loss of Le1 and Le2 (0.86 and 1.0 ohm), which the lumped coil model carries
at DC too. With those two resistors made ten times wider, the bias bench at
tt reads 4.61 mA in stage 1 and 2.88 mA in stage 2 instead of 5.02 and
3.04 mA. The drawn coils will have a lower DC resistance than their 60 GHz
loss, so these two resistors must follow the coils' DC resistance once the
coils exist.

Cascode bases
-------------

Each cascode base hangs from VCC through an rppd that carries base current
only, so each base sits one small drop below VCC and the cascode's emitter
one Vbe below that. Q4's feed is 2.5 kohm. Its drop is about 13 mV at
ss_cold, where Vbe is high and Q3l needs the room, and about 28 mV at ss_hot,
where beta is lower and Q4 needs it. Q2's feed is unchanged at 4 kohm.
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
at ss_hot. There the shunted node sits at 0.10 to 0.11 V, and at 0.06 to
0.11 V over the four corners, so the idle device is off. vb3l reaches
1.04 V in low gain at ss_cold, below that corner's vlogic of 1.14 V, and no
other lv terminal pair sees more.

At a MODE edge 20 source drains swing one way and 9 the other. Their net
gate-drain charge kicked the PMOS gate node by about 7 mV, which recovers in
about 10 ns. A 31 fF cap_cmim from vb3l to that node returns the difference.
In 40 ns runs of the bias deck the stage currents are within 0.5% of their
final values 4 ns after the edge at every corner. The bias bench reads low
gain from 39 to 40 ns, 35 ns after the edge.

Results
-------

All figures are schematic, with the estimates of the planned geometry, from
``signoff sim signoff/varsel.toml BENCH --corner CORNER``. The bias bench
without mismatch samples gives:

=================  ======  ======  =======  =======
Figure             tt      ss_hot  ss_cold  ff_cold
=================  ======  ======  =======  =======
hg_power_mw        21.30   19.81   19.97    22.75
lg_power_mw        20.49   19.09   19.28    21.80
hg_stage1_ma       5.02    4.88    4.96     5.13
hg_stage2_ma       3.04    2.96    2.97     3.12
lg_stage2_ma       2.63    2.58    2.61     2.66
hg_bias_ma         2.54    2.55    2.53     2.54
hg_vce_q1_v        1.066   0.937   0.906    1.168
hg_vce_q2_v        0.860   0.888   0.916    0.859
hg_vce_q3h_v       1.117   1.032   0.966    1.199
hg_vce_q4_v        0.834   0.819   0.883    0.853
lg_vce_q3l_v       0.984   0.897   0.824    1.071
lg_vce_q4_v        0.831   0.811   0.880    0.852
=================  ======  ======  =======  =======

Stage 1 and stage 2 in each mode stay within 3% of their tt values. The
bias block takes 2.54 mA from VCC, 2.64 mA with IREF. Q1 and Q2 read the
same in both modes.

Over 20 mismatch samples at tt the high-gain power runs from 19.63 to
22.79 mW, stage 1 from 4.66 to 5.48 mA, and stage 2 from 2.61 to 3.53 mA in
high gain and from 2.49 to 2.80 mA in low gain. Over the samples at every
corner the lowest Vce is 0.802 V (Q4 in low gain at ss_hot), and Q3l's
lowest is 0.806 V at ss_cold.

The sp and nf benches over 20 samples at each corner give:

=================  ===============  ===============  ===============  ===============
Figure             tt               ss_hot           ss_cold          ff_cold
=================  ===============  ===============  ===============  ===============
hg_gain_db         21.87 (20.36)    19.31 (17.97)    22.15 (20.60)    22.11 (20.77)
gain_step_db       11.60 (11.00     9.24 (8.43       10.05 (9.21      12.97 (12.61
                   to 12.33)        to 10.50)        to 11.20)        to 13.37)
hg_s11_db          -10.69           -11.36           -11.60           -9.74
lg_s11_db          -10.72           -11.60           -11.27           -9.84
hg_k_min           7.47             15.55            8.98             3.66
lg_k_min           8.31             18.76            10.87            3.66
hg_delta_max       0.941            0.941            0.941            0.940
hg_nf_db           5.20 (5.46)      7.23 (7.59)      5.43 (5.75)      3.71 (3.89)
=================  ===============  ===============  ===============  ===============

Each cell gives the nominal figure, then the worst sample or the range over
the samples in parentheses. lg_delta_max equals hg_delta_max at every
corner. One sample of 20 at ss_hot (sample 16, 7.59 dB) misses the 7.5 dB
noise row. Its stage-1 current is the highest of the 20 at ss_hot (5.25 mA
against 4.88 mA nominal), so the bias spread does not explain it. The area
draws of the stage devices themselves are the likely cause. We did not run
them apart.

The mirror device's Vce is the PMOS diode node less its 0.1 V emitter
drop, 0.67 V at ss_cold. It needs only to stay out of saturation, so the
mirror is not held to the 0.8 V rule of the signal path. Every operating point of the bias deck
passes through ngspice's dynamic gmin stepping and completes.
