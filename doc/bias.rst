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
centroid.

=================  =========  =======  ==============  ============  ======================
Replica            Instances  Source   Stage device    Base          Emitter
=================  =========  =======  ==============  ============  ======================
Stage 1 (Q1)       4 x Nx 1   1.0 mA   Q1, Nx 20       5 x 1 kohm    5 x Le1 loss
Q3h                2 x Nx 1   1.0 mA   Q3h, Nx 6       3 x 1 kohm    3 x Le2 loss
Q3l                1 x Nx 1   0.45 mA  Q3l, Nx 6       6 x 330 ohm   6 x (Rdeg + Le2 loss)
=================  =========  =======  ==============  ============  ======================

Q3l's single replica is ballasted by its 345 ohm emitter resistor, which
drops about 0.16 V and cuts its area sensitivity to about an eighth. A
replica cannot be averaged at its stage's density without its own current,
so four instances everywhere would take the bias to about 5 mA. We average
the stage-1 replica over four and Q3h's over two instead.

The emitter resistors of the stage-1 and Q3h replicas stand for the series
loss of Le1 and Le2 (0.86 and 1.0 ohm), which the lumped coil model carries
at DC too. With those two resistors made ten times wider, the bias bench at
tt reads 4.62 mA in stage 1 and 2.89 mA in stage 2 instead of 5.04 and
3.05 mA. The drawn coils will have a lower DC resistance than their 60 GHz
loss, so these two resistors must follow the coils' DC resistance once the
coils exist.

Cascode bases
-------------

Each cascode base hangs from VCC through an rppd that carries base current
only, so each base sits one small drop below VCC and the cascode's emitter
one Vbe below that. Q4's feed is 1.8 kohm. Its drop is about 10 mV at
ss_cold, where Vbe is high and Q3l needs the room, and about 20 mV at ss_hot,
where beta is lower and Q4 needs it. Q2's feed is unchanged at 4 kohm.

Gain mode
---------

Each shunt is sized to sink 1.3 times the source that it shunts at ss_hot,
at its real gate drive, with 0.15 V across it.

======  ======================  ===========  =========  ============  ===========
Device  Node shunted            Gate         Source     Gate drive    Size
======  ======================  ===========  =========  ============  ===========
xmnl    vb3l (high gain)        MODE         0.45 mA    1.14 V        3.9 um
xmnh    vb3h (low gain)         vb3l         1.0 mA     0.96 V        14 um, ng 7
======  ======================  ===========  =========  ============  ===========

In the operating points of the bias deck the shunted node sits at 0.06 to
0.11 V at every corner, so the idle device is off. vb3l reaches 1.05 V in
low gain at ss_cold, below that corner's vlogic of 1.14 V, and no other lv
terminal pair sees more.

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
hg_power_mw        21.35   19.85   19.98    22.83
lg_power_mw        20.54   19.12   19.29    21.87
hg_stage1_ma       5.04    4.89    4.96     5.15
hg_stage2_ma       3.05    2.97    2.98     3.13
lg_stage2_ma       2.64    2.58    2.61     2.67
hg_bias_ma         2.55    2.56    2.54     2.55
hg_vce_q1_v        1.066   0.936   0.906    1.168
hg_vce_q2_v        0.860   0.889   0.916    0.859
hg_vce_q3h_v       1.120   1.041   0.970    1.199
hg_vce_q4_v        0.831   0.810   0.879    0.852
lg_vce_q3l_v       0.980   0.897   0.820    1.065
lg_vce_q4_v        0.828   0.804   0.877    0.851
=================  ======  ======  =======  =======

Stage 1 stays within 3% and stage 2 within 3% of its tt value in each mode.
The bias block takes 2.55 mA from VCC, 2.65 mA with IREF. Q1 and Q2 read the
same in both modes.

Over 20 mismatch samples at tt the high-gain power runs from 19.46 to
23.19 mW, stage 1 from 4.45 to 5.63 mA and stage 2 from 2.66 to 3.65 mA.
The 0.8 V headroom holds at the nominal corners but not in every sample.
Q3l falls to 0.782 V in one sample at ss_cold, and Q4 to 0.795 V at ss_hot.

The sp and nf benches over 20 samples at each corner give:

=================  ===============  ===============  ===============  ===============
Figure             tt               ss_hot           ss_cold          ff_cold
=================  ===============  ===============  ===============  ===============
hg_gain_db         21.88 (20.12)    19.33 (17.82)    22.15 (20.43)    22.11 (20.54)
gain_step_db       11.65 (11.01     9.29 (8.31       10.11 (9.18      13.01 (12.70
                   to 12.15)        to 10.14)        to 10.95)        to 13.38)
hg_s11_db          -10.69           -11.37           -11.60           -9.74
lg_s11_db          -10.73           -11.65           -11.28           -9.84
hg_k_min           7.39             15.39            8.91             3.61
lg_k_min           8.18             18.44            10.72            3.60
hg_delta_max       0.941            0.941            0.941            0.940
hg_nf_db           5.20 (5.56)      7.23 (7.70)      5.43 (5.84)      3.71 (3.96)
=================  ===============  ===============  ===============  ===============

Each cell gives the nominal figure, then the worst sample or the range over
the samples in parentheses. lg_delta_max equals hg_delta_max at every
corner. One sample of 20 at ss_hot (sample 16, 7.70 dB) misses the 7.5 dB
noise row. Its bias currents are near nominal (4.64 and 2.97 mA), and other
samples with 0.25 mA less in stage 1 read 7.30 dB, so the bias spread does
not explain that sample.

The mirror device's Vce is the PMOS diode node, 0.77 V at ss_cold, which is
0.02 V below the reference device's Vbe there. The mirror ratio needs the two
close rather than above 0.8 V, so the mirror is not held to the headroom
rule of the signal path. Every operating point
at ss_hot and the other corners passes through ngspice's dynamic gmin
stepping and completes.
