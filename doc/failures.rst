Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now
in the cells, benches or layout. Figures are from schematic runs at the
corner named, with the parasitic estimates, unless the entry names an
extraction or a drawn leaf.

Stage-to-stage loop through the supply
--------------------------------------

The first arm had Lc1 and Lc2 on one decoupled VCC node. The sp sweep at tt
showed abs(S22) above 1 from 33 to 53 GHz and Rollett K down to -6.5, with a
gain peak near 35 GHz. Stage 2's collector current developed a voltage on the
shared node through the decoupling return, and Lc1 carried it back into the
interstage. Setting the VCC return inductance to zero removed it (K above 9).
Each stage's coil now hangs from its own node, fed from VCC through 10 ohm of
rppd and decoupled to its own return.

Gain step lost to interstage loading
------------------------------------

With 14 um interstage capacitors the step was 5.4 dB at tt against the 8 to
14 dB row, although Rdeg alone should give about 15 dB. Q3h's input loads the
interstage tank to about 40 ohm, while Q3l with Rdeg looks almost purely
capacitive, so the interstage voltage rose about tenfold in low gain and
undid most of the step. Raising Rdeg did not help (8 dB at 2.2 times Rdeg,
with the headroom lost). The fix is a small Cic for each base. Cic_h lifts
Q3h's input toward the tank's own resistance, and a smaller Cic_l divides the
drive of Q3l. This also raised the high-gain figure by about 5 dB.

Cascode base damping too high in stage 2
-----------------------------------------

With 33 ohm in series with Q4's base decoupling, the output showed
abs(S22) above 1 from 69 to 81 GHz at ff_cold and K fell to -5.8. The base
return looked inductive enough for the common-base stage to show negative
resistance at its collector. 15 ohm (inside the 10 to 20 ohm range of the
plan) gives K of 3.0 or more at every corner in the latest signoff run.

Stage 2 at low current density
------------------------------

With Q3h, Q3l and Q4 at 0.25 mA a unit, fT fell to about 134 GHz at ss_hot and
the high-gain figure moved by 9 dB from ss_hot to ff_cold. Q3h and Q3l now
run at 0.5 mA a unit (three Nx 2 instances each), Q2 and Q4 are Nx 4, and
the stage-2 replicas carry 0.5 mA each. The bias block takes about 1.45 mA
with IREF, above the 1.2 mA of the plan, and the power row keeps its margin.

Gain-mode cell as an NMOS pair
------------------------------

A pair of sg13_lv NMOS comparing MODE with a fixed level, with PMOS loads
mirroring into the replicas, leaves the drain of the off device near VCC
while its gate is at 0 V. That is 1.6 to 1.9 V at 2.1 V and breaks the 1.5 V
limit of the lv devices. Resistive or shared-tail versions could not both
steer the whole reference and keep the idle replica off. This was found by
hand analysis, not by a failing run.

The next version shunted Q3l's replica node with an NMOS gated by MODE and
Q3h's with a PMOS gated by MODE. At ss_hot the PMOS could only pull its node
down to 0.71 V, so Q3h kept 0.24 mA in low gain and the step fell to 5 to
6 dB. The second device is now an NMOS whose gate is Q3l's replica node,
which sits near 1.03 V in low gain and near 0 V in high gain. It pulls
Q3h's replica node to about 0.1 V, and Q3h carries picoamperes in low gain
at every corner. vb3l depends on MODE alone, so the pair has no loop. No
terminal pair of either device sees more than 1.26 V.

Mirror diode starved at low supply
----------------------------------

The first hv PMOS mirror diode (two 5 um units) needed 1.46 V of Vsg at
0.1 mA, which left the npn mirror output at 0.54 V at tt and would saturate
it at 1.9 V. The units are now 20 um wide, and the diode node sits at 0.95 V
at tt.

Noise spectra read as V^2/Hz
----------------------------

ngspice writes inoise_spectrum in V/sqrt(Hz) unless the deck sets sqrnoise.
The first design sweep read it as V^2/Hz and reported 92 dB. The nf bench sets
sqrnoise, and the attenuator test of the measurement code catches the unit.
noise_figure_db refuses a figure above 60 dB.

Floating output node in a bench
-------------------------------

A first noise deck put a second DC block between RFOUT and its load, so RFOUT
floated between two capacitors and the operating point failed to a singular
matrix. The benches now terminate RFOUT and ANT directly, since Cout and the
switch's rhigh already set their DC levels.

Arm figures read from an unsettled record
-----------------------------------------

The first arm post script took each state's final value from the tail of
its own segment, so a tone still drifting at the end of a segment was judged
against itself. A synthetic record with a 2 ns settling constant passed with
the low-gain figure 2.9 dB high, and a tone still rising in the high-gain
window passed too. Each DFT window must now hold a steady tone, with its two
halves within 0.5% (2% in TX), and the post-script tests keep both cases.

Gear integration at 60 GHz
--------------------------

With the signoff configuration's gear method and 0.5 ps steps (33 a
period), the arm transient read the high-gain tone 0.4 dB and the low-gain
tone 0.8 dB above the S-parameter gains at tt. Halving the step brought it
to 0.13 dB but took the run to 40,020 points. The arm deck sets trapezoidal
integration, which reads 0.15 dB high at 0.5 ps.

Switch source left on rhigh
---------------------------

The first cut returned the switch's source node to ground through 50 kohm of
rhigh. Against the 2.5 pF of Cres that is a time constant of about 135 ns, so
the charge that the CTL edge couples onto Cres held Ron off its final value
long after the edge, and the arm bench had to allow the TX tone 2% of
movement across its window. The source now returns through about 200 ohm of
rppd. The TX tone settles within 0.5 dB in 2.0 ns at tt, and the NF is
unchanged to 0.1 mdB at tt and ss_hot (schematic nf bench).

Stage 1 redesigned for noise: the tries that failed
----------------------------------------------------

The first cut read hg_nf 7.35 dB at ss_hot, and 7.91 dB in the worst of 20
bias-mismatch samples there. The nf bench's contribution printout put Q2
(both halves) at 41% of the added noise at tt and 47% at ss_hot, the 15 ohm
in series with Q2's base decoupling at 11% and 10%. The same 20 samples at
ss_hot also gave a gain step of 7.74 dB (sample 10), below the 8 dB row.
Each try below is schematic, with the estimates, and names what it changed
from the one before unless it says otherwise; figures at ss_hot unless named.

- Series damping removed, both plates straight to the return, Q2 still
  Nx 4: hg_nf 6.86 dB (tt 4.90), K at least 10.7. Q2 alone was still 50% at
  ss_hot (collector 13.5%, rbi 11.5%, rbp 10.2%, rbx 7.0%, re 6.7%). Short
  of 6.6 dB.
- Q2 as two Nx 3 halves, coils unchanged: hg_nf 6.29 dB, but the gain step
  fell to 7.99 dB. Two Nx 5 halves: 5.89 dB and a step of 6.15 dB (low-gain
  S21 12.2 dB). Q2's collector capacitance had pulled the Lc1 tank down.
- Two Nx 5 halves with Lc1 re-centred at 100 to 140 pH: the step stayed at
  6.3 to 7.7 dB at ss_hot, and at 130 to 140 pH fell to 7.5 to 8.1 dB at
  ff_cold. The step only holds with the tank tuned above 60 GHz (Lc1 below
  its resonant value), where low gain, with Q3l's capacitive input, loses
  more than high gain.
- Two Nx 5 halves, Lc1 90 pH: hg_nf 6.01 dB and 6.86 dB in the worst of 20
  samples, but the step's worst sample was 8.39 dB and the gain's 14.72 dB.
  Two Nx 7 halves at Lc1 82 pH: worst-sample step 7.67 dB (fails).
- Two Nx 10 halves: hg_nf no lower than with Nx 7 (5.83 to 6.05 dB over Lc1
  70 to 102 pH) and the step 7.1 to 9.2 dB at ss_hot; the lower current
  density costs what the base resistance gains.
- Two Nx 7 halves, Lc1 78 pH, both 20 um plates straight to the return: every
  row met (hg_nf 5.96 dB, K 11.0 at ff_cold), but with the cas1 return
  inductance raised from the estimate's 5 pH to 15 pH, K fell to 0.62 in low
  gain at ff_cold near 71 GHz (the first cut, with its 15 ohm, kept 1.78).
  With 1.2 pF the decoupling resonates with the return near 58 GHz and is
  inductive above it, which gives the common-base stage negative resistance.
- A 10 um direct plate with a 20 um plate behind 20 ohm in parallel: the
  most robust base (K 7.5 at 15 pH, ff_cold), but hg_nf 6.50 dB and hg_s11
  -8.55 dB at ff_cold.

Kept: two Nx 7 halves; one 20 um plate straight to the return and the
other behind 40 ohm of rppd as a parallel damping branch (K 3.48 or more at
every corner with 15 pH, 0.4% of the added noise at tt); Lc1 78 pH, Lin
106 pH, Le1 28 pH (Lin 102 pH with Le1 28 or 31 pH read up to 0.03 dB lower
but left hg_s11 at -9.1 to -9.2 dB at ff_cold). The damping branch costs
0.09 dB against two direct plates. At 30 pH of return inductance,
six times the estimate, K still falls below 1 at tt, ss_cold and ff_cold, as
it does for the first cut at ff_cold (0.15).

Drain and source facing on Metal2 in the drawn switch
-----------------------------------------------------

The first drawn varsel_trsw stacked Metal1 and Metal2 over every source and
drain strip along the whole 2 um of the active, with five Via1 each, as the
planned geometry has it. Magic then reported 78.1 fF between ANT and SRC,
twice the 38.6 fF of the Cds estimate. Taking the ANT bus down to Metal2
alone moved it only to 74.3 fF, so the buses were not the cause. Each strip
now carries Metal2, its widened Metal1 and two Via1 only on its own half of
the active (drain above 1 um, source below), and the coupling is 38.1 fF.
The extra resistance of the bare Metal1 halves is a few milliohms over the
whole row.

Drawn first stage: the tries that failed
----------------------------------------

The kit's rppd PCell takes no length under 0.5 um, so xrcas (w 4u, l 0.35u)
could not be drawn. It is now w 4.97u, l 0.5u, which keeps 40.2 ohm by the
model's sheet and end resistance. On the schematic at ss_hot, hg_nf moved from
5.8747 to 5.8745 dB and hg_s11 from -10.367 to -10.369 dB, and hg_k_min at
ff_cold from 10.99 to 10.98.

- The first LVS run joined only Q1a's base strip to in. The other three bases
  came out as nets of their own, so netgen found five npn13g2 classes where
  the schematic has two. The base strips are now joined along the whole row.
- A later cut dropped the collector join in the middle gap of the Q1 row, on
  the belief that Q2's emitter bands tied the two inner Q1 together. Each
  band is separate, so mid split in two and LVS failed. All three gaps are
  joined again.
- e1 as one Metal2 sheet from the emitter bands down over the base strips put
  4.9 fF between in and e1 and 4.3 fF between e1 and mid in the extraction.
  On Metal4, landed on the lower half of each band through Metal3, it gives
  3.3 and 3.8 fF.
- The plates first stood side by side left of the row, both fed from one
  riser at Q2a's end. Q2b's base then reached the decoupling over up to 32 um
  of the 0.24 um Metal1 base strip, and the cell was 90 um wide. The plates
  now sit over Q2, fed through a Metal5 and TopMetal1 sheet from a riser at
  each end of the row. A third riser in the middle was dropped because it
  added 0.3 fF to c2 and 0.35 fF to mid.

Estimates from the drawn switch
-------------------------------

- The first ``make cds-bounds`` stopped at ss_hot, because signoff sim
  exits 1 when a row is missed and varsel/cds_bounds.py took any non-zero
  exit as a failed run. It now accepts exit 1 when the figure line is
  printed, and still fails on any other exit or a missing figure.
- The first drawn test case put a 3.5 um by 6 um ANT bus beside the source
  bus, and the reader refused it, since a bus must run along x. The case's
  ANT bus is now 8 um long.
- The first case with unequal plates placed the larger plate away from its
  feed, so the reader did not take it for a Cres plate and the test saw no
  error. Each plate now sits under its own feed whatever its size.

Gain-mode shunt too small for the averaged replicas
---------------------------------------------------

With Q3h's replica averaged over two instances its source carries 1 mA. The
first cut's 5 um shunt, driven by vb3l at 0.97 V, could only pull vb3h down
to 0.72 V in low gain at ss_hot (operating point of the bias deck), so Q3h
stayed partly on. The Q3h shunt is now 14.35 um in seven fingers, which
sinks 1.3 times its 0.99 mA source at 0.15 V with the final 0.95 V of gate
drive, and holds vb3h near 0.1 V. The Q3l shunt is 3.9 um, sized the same
way for its 0.45 mA source at vlogic.

Gain step tail after Rdeg was lowered
-------------------------------------

Rdeg went from 70 to 57 ohm and Q3l's current from 2.9 to about 2.65 mA at tt,
so the Rdeg drop fell to 0.16 V and Q3l kept 0.8 V at ss_cold. With Q3l's
1 kohm base feed the step at ss_hot fell to 8.80 dB, and 7.85 dB in sample 10
(one of 20 samples outside the row). Q3l's base feed also loads its base
behind the 10 fF Cic at 60 GHz, so it sets the low-gain drive without
touching the headroom or the high-gain path. Over 20 samples at ss_hot and
ff_cold, schematic:

=========  =====================  =====================
Feed       Step, ss_hot, worst    Step, ff_cold, worst
=========  =====================  =====================
1 kohm     7.85 dB                not run
500 ohm    8.06 dB                12.97 dB
250 ohm    8.55 dB                13.80 dB
330 ohm    8.31 dB                13.39 dB
=========  =====================  =====================

330 ohm left about the same margin at both ends. The final cut uses 300 ohm
with Rdeg at 54 ohm, once the mirror was degenerated (next entry), and the
replica's base resistor is six times the feed.

Mismatch tails with a plain reference mirror
--------------------------------------------

With the reference and mirror devices as eight plain Nx 1 each, their 5%
ratio spread moved every stage current together. Over 20 samples the
high-gain power at tt ran from 19.46 to 23.19 mW, low-gain stage 2 spread by
7% (sigma), and Q3l's Vce at ss_cold fell to 0.782 V in one sample, while Q4
at ss_hot reached 0.795 V. 8 kohm of rppd under each of the sixteen emitters
drops 0.1 V, so the area term falls to about a fifth, and the resistors' own
spread averages over eight. Low-gain stage 2 then spread by 2.8% at tt, and
Rdeg at 54 ohm with Q4's feed at 2.5 kohm keeps both devices at 0.80 V or
more in every sample at ss_cold and ss_hot.

Low-gain bias read while the mirror was still settling
------------------------------------------------------

After the sources grew to 20, 20 and 9 units, the bias bench read stage 1 at
5.13 mA in low gain against 5.04 mA in high gain at tt, and a 300 ns run
showed the low-gain value settling back to 5.04 mA within about 30 ns. At a
MODE edge 20 source drains fall and 9 rise, and their net gate-drain charge
moved the PMOS gate node by about 7 mV. That node recovers in about 10 ns.
A 31 fF cap_cmim from vb3l to the gate node returns the difference, and the
stage currents are now within 0.5% of their final values 4 ns after the edge
at every corner (40 ns runs of the bias deck). The bias bench reads low gain
from 39 to 40 ns.

Drawn bias mirror: the tries that failed
----------------------------------------

- The kit's rppd PCell takes no length under 0.5 um, so xrer1 (w 40u,
  l 0.4u) and xrer3h (w 60u, l 0.4u) could not be drawn, and xrer3l
  (w 0.667u) was off the 5 nm grid. By the model's sheet and end resistance
  they are now w 45.98u, 68.965u and 0.675u at l 0.5u, 0.5u and 0.585u
  (4.35, 2.90 and 327 ohm, each within 0.02% of before). The bias bench
  reads the same to the fourth digit at tt (see the drawn-core note).
- The first bias runs before the change gave no value, because signoff sim
  needs build/gds/varsel_trsw.gds and build/gds was empty. ``make layout``
  comes first.
- With one n-well tie above the 20 um PMOS fingers, the far ends of the
  fingers were 21 um from it (LU.a). A second ntap1 now runs under the gate
  bar, joined to the upper one by Metal1 at the end of the row.
- That tie first sat 0.18 um from the ThickGateOx edge (TGO.b, 0.27 um); it
  is now 0.38 um away.
- The Q3h replica's base feed first sat under the first Q3h device, where
  its Metal4 strap met the cb3h riser on the vb3h bus, and the two Via3
  arrays overlapped (V3.a, V3.b). The feed now hangs under the second
  device.
- The vcc pin started 0.1 um from the end of the ntap1, whose Metal1 stops
  0.11 um short of its ends (Pin.e). The pin now lies inside the Metal1.

TX window too early at ss_cold
------------------------------

Once the TX state was held to the same 0.5% steadiness as the receive states,
the arm bench at ss_cold (signoff run, extracted core) gave no value: the TX
tone still moved by 0.6% across its window at 9.4 to 9.9 ns, 3.4 ns after the
CTL edge, while settling with a time constant of about 0.7 ns. The run now
ends at 14 ns with the TX window at 13.4 ns, and the TX tone settles within
0.5 dB 2.74 ns after the edge at ss_cold.

Behavioural model with a flat gain
----------------------------------

The first model held each state's S21 at 60 GHz and nothing of its slope. The
model bench at tt met both 60 GHz rows to 0.0003 dB, but from 57 to 64 GHz
its S21 was up to 3.6 dB from the transistors' in high gain and 5.9 dB in low
gain, because the arm's gain rises toward its peak at 64 to 66 GHz. Two tanks
fitted to the magnitude of the open-circuit gain from 52 to 68 GHz now shape
each state, and the band error at tt is 0.001 dB in high gain and 0.011 dB in
low gain.

Conditional expressions in the model's functions
-------------------------------------------------

With the sign and the all-pass time constant each taken from an analog
function that held a conditional expression (``lead > 0 ? ... : ...``), the
OpenVAF build gave tank nodes of zero in an AC analysis, so S21 was zero. Either
function alone worked. With the all-pass constant worked out from the
voltage-dependent state weights, a transient ran away within 5 fs (timestep
too small at the all-pass node). Each state's sign and constant are now set by
if statements on parameters alone, and only the results are weighted.

Impedance fit with unscaled columns
-----------------------------------

The first series R-L-C fit solved for L and 1/C with columns of omega and
1/omega, about 1e11 and 1e-12 apart. Least squares dropped the small column,
and a known 120 pH, 80 fF test impedance came back as 32 pH. The columns are
now the frequency over 60 GHz and its inverse, which gives L and C to 1 ppm.

Low-gain knee: tries that were not kept
---------------------------------------

The low-gain input P1dB (model, stretch row) reads -12.41 dBm at tt, -13.54
at ss_hot, -15.19 at ss_cold and -11.56 at ff_cold. Figures here have the
drawn leaves extracted and the rest schematic. The transistor P1dB figures
come from scratch copies of the model bench's tone deck with node and
current probes, which were not recorded. The model figures come from
``signoff sim signoff/varsel.toml model --corner CORNER --samples 0``, the
sp figures from the sp bench at the four corners (``--samples 20`` at
ss_hot and ff_cold), the NF from the nf bench at ss_hot with 20 samples, and
the Vce figures from the bias bench at the four corners with
``--samples 0``. The arm bench was run at tt only.

The knee is set by Q4, not by stage 1 or by the idle Q3h. At tt and -13 dBm
c2 has compressed by 0.06 dB and Q3l's collector current by 0.73 dB. The
idle Q3h's base swings 0.30 V behind Cic_h, and its junction capacitances
carry 1.55 mA into mid and 1.75 mA into e2. That current is 68 degrees from
Q3l's, so the two add. The current that both collectors draw from Q4's
emitter swings from 6.45 mA down to 0 mA against 2.63 mA of bias, so Q4 is
cut off for part of each cycle. The rise of mid (+0.85 dB) is Q4's emitter
impedance rising as it cuts off. At a fixed low-gain S21 the knee therefore
follows Q4's low-gain current, whatever mix of Q3l and Q3h feedthrough
carries the signal.

- bh grounded at RF (10 pF, scratch only). The low-gain S21 rose from 8.59
  to 14.01 dB at tt, because Cic_h then loads the stage-1 tank with its full
  33 fF and pulls it toward 60 GHz. With Cic_l cut to 1.75 um and 1.5 um the
  low-gain S21 was 9.71 and 7.25 dB, and the P1dB -17.03 and -16.03 dBm,
  about 4 dB below the present design at the same gain. An RF shunt on bh
  in low gain is therefore no fix. The idle Q3h's feedthrough supplies part
  of the signal current and keeps the interstage detuned in low gain.
- An ideal 0.6 mA sink from mid in low gain (scratch only) gave -10.18 dBm
  at tt.
- A bleed of kit devices: an Nx 3 copy of Q3l's replica (base rppd
  1.5u by 3.19u from vb3l, emitter rppd 2.025u by 0.585u to ground) on mid,
  about 1.3 mA in low gain and off in high gain. The sp rows held at the
  four corners, the nf rows at ss_hot and the arm bench at tt, and the knee
  moved well past -12 dBm at every corner (table below). The bias bench
  at ss_cold then gave Q3l a low-gain Vce of 0.795 V against 0.824 V before,
  below the 0.8 V rule. At the ss_cold operating point mid fell from 0.978
  to 0.949 V. Q4's Vbe rose by 21 mV at 0.97 mA a unit, and its 2.5 kohm
  base feed dropped 8 mV more. In the mismatch run of the bias work Q3l's
  lowest Vce at ss_cold sat 18 mV under its nominal, so only about 6 mV of
  room was free.
- The same bleed as one Nx 1 copy with twice the replica's resistors
  (about 0.29 mA at tt) gave -11.39 dBm at tt and -12.58 dBm at ss_hot
  (transistor figures). Q3l's Vce at ss_cold fell by 6.6 mV to 0.817 V
  (operating point), which leaves nothing for the sample tail.

Figures of the Nx 3 bleed. The model rows are from runs with the bleed
inside varsel_lna2, and the rest with it placed last in the top cell. The
circuit is the same, and the nominal sp figures agree to the last digit.

=====================  =============  ==============
Figure                 Present        With the bleed
=====================  =============  ==============
lg_p1db, tt            -12.41 dBm     -7.59 dBm
lg_p1db, ss_hot        -13.54 dBm     -10.08 dBm
lg_p1db, ss_cold       -15.19 dBm     -11.59 dBm
lg_p1db, ff_cold       -11.56 dBm     -3.66 dBm
gain_step, ss_hot      10.09 dB       10.13 dB
gain_step, ff_cold     13.26 dB       13.33 dB
step, 20 samples       8.38 to 13.53  8.31 to 13.62
hg_gain, ss_hot        19.08 dB       18.99 dB
hg_nf, ss_hot          6.23 dB        6.27 dB
hg_nf, worst sample    6.47 dB        6.52 dB
lg_s11, ff_cold        -9.93 dB       -9.93 dB
hg_k, ff_cold          7.11           6.89
lg_vce_q3l, ss_cold    0.824 V        0.795 V
lg_vce_q4, ss_hot      0.811 V        0.834 V
hg_power, tt           21.50 mW       21.50 mW
=====================  =============  ==============

With the bleed's knee at ff_cold above -5 dBm, the model bench needs its
low-gain levels extended to +1 dBm, or it finds no P1dB. Placed inside
varsel_lna2, ahead of the bias block in the netlist, the bleed reshuffled
the mismatch draws of the bias mirror, and the worst step read 8.15 dB
(ss_hot, sample 16). Placed last, every other instance kept its draw and
the worst step read 8.31 dB, which is the bleed's own effect.

The design is unchanged. A bleed needs Q3l's headroom at ss_cold back first.
A larger Q4 would lower its Vbe but takes the same room from Q4 in high gain
at ss_hot (0.819 V), and Q4's base feed lies in the drawn bias block.

Gain step across the band: tries that were not kept
----------------------------------------------------

The earlier stage 2 drove Q3l through 9.6 fF, so its drive rose with
frequency and the step fell from 11.6 to 6.9 dB across the band at ss_hot.
Each try below ran on a scratch copy of the tree, with the drawn leaves
extracted, stage 2 schematic, the stage-1 tank unchanged (Lc1 78 pH) and the
old output. The figures are the sp bench's at the four corners with
``--samples 0``, the step at 60 GHz first.

- 33 fF to Q3l and a switched 20 ohm shunt at its base (40 um NMOS gated by
  vbl, DC-blocked). The step read 9.5 dB at ss_hot and 13.0 dB at ff_cold,
  flat within 1.2 dB across the band. A 120 um switch gave 11.0 and 14.9 dB.
  The divider's loss follows omega R C, which rises 21% at the slow corners
  and falls 19% at the fast ones, in the same direction as Q3h's gain, which
  follows beta.
- 33 fF to Q3l and a switched 100 ohm at its base, with Q3l's feed raised to
  1 kohm. Q3l's input then shares the divider and its loss held within
  0.3 dB over the corners, but the step fell to 5.6 dB (ss_hot) to 9.4 dB
  (ff_cold). Q3h's current gain still follows beta and Q3l's does not.
- No coupling to Q3l but a switched 200 ohm in series from the interstage to
  its base. The divider's loss now falls with beta and rises with the slow
  corner's resistance, and it over-corrected: 15.6 dB at ss_hot, 11.3 dB at
  ff_cold. In low gain the interstage also resonated higher than in high
  gain, so at ff_cold the step ran from 8.5 to 16.4 dB across the band.

Kept: a series branch of a coupling capacitor, the switch and a resistor
into Q3l's base, which mixes the last two. With 45 fF and 33 ohm the step
reads 10.4 to 11.7 dB across the band at the four corners.

Low-gain knee after the band redesign: tries
--------------------------------------------

The low-gain input P1dB (stretch row) was -12.41 dBm at tt and -15.19 dBm at
ss_cold before this work. The transistor P1dB figures below come from a
scratch copy of the model bench's tone deck at nine low-gain levels with
node probes (-50 to -5 dBm), with the drawn leaves extracted and the rest
schematic. They were not recorded beyond this note.

- Interstage alike in both modes, 33 fF to Q3h, the series drive of the
  previous section, Lc1 78 pH. -14.8 dBm at tt, -14.7 at ss_hot, -16.5 at
  ss_cold and -13.4 at ff_cold. The interstage swung 0.80 V peak at
  -12 dBm at ss_cold and took Q2's Vce down to 0.17 V, so stage 1 set the
  knee.
- A switched dump resistor at the interstage in low gain (133 to 250 ohm
  behind its own switch, nine variants). The low-gain interstage fell by 5
  to 10 dB against high gain, but the step rose to 14 to 20 dB, and the on
  switch's capacitance detuned the low-gain interstage, so the step varied
  by 3 dB and more across the band at ff_cold.
- Q3h's coupling widened from 33 to 125 fF, with the low-gain drive widened
  to match. Q3h's input then sets the interstage load, and the interstage
  halved in both modes (0.47 V peak at -12 dBm at ss_cold) for 1 dB less
  high-gain S21. -12.7 dBm at ss_hot, -14.7 at ss_cold and -16.1 at tt.
  The knee moved to the output: Q4's Vce fell to 0.46 V at tt.
- The same with the tanks centred and the output matched (the design now,
  before the last retune of the tap coil). -13.6 dBm at ss_hot, -15.6 at
  ss_cold, -17.2 at tt and -20.1 at ff_cold. Q4's Vce falls to 0.23 V
  (ff_cold) to 0.40 V (ss_hot) at -12 dBm. The output delivers -5 to
  -6.5 dBm at the knee over the corners, so a -12 dBm input knee needs a
  low-gain S21 of about 7 dB or less. Centring the tanks raised the
  high-gain S21 at ff_cold from 20.4 to 26 dB, and the step holds near
  11 dB, so the low-gain S21 there is about 15 dB. After the output's last
  retune (450 ohm across Lc2) the model bench reads -13.23 dBm at ss_hot,
  -15.22 at ss_cold, -16.76 at tt and -19.31 at ff_cold.

The row stays unmet and listed. A knee at -12 dBm needs a low-gain S21 that
moves less over the corners than the high-gain one, or more output current
in low gain with Q4's headroom back.

Low-gain bleed and Q3l's headroom: tries that were not kept
-----------------------------------------------------------

The bleed into mid (Q3l's replica copied from vbl) costs Q3l about 30 mV
of Vce, because Q4's Vbe and its base feed's drop rise with the extra
current. With an Nx 3 copy alone (1.32 mA at tt) the bias bench gave Q3l
0.799 V in low gain at ss_cold against 0.827 V before (``signoff sim
signoff/varsel.toml bias --corner ss_cold --samples 0``, drawn leaves
extracted, stage 2 schematic). Q3l's emitter sits one Vbe under its base,
and the base follows vbl, so Rdeg alone moves that emitter by only the
change in Vbe. The tries below were judged by operating points of the bias
deck on scratch copies and by the model bench at ss_cold.

- Q3l's base feed raised from 1 to about 4.3 kohm. Q3l gained only 14 mV
  at ss_cold, because beta is highest there and the base current smallest,
  and its current fell by 6% at ss_cold but 9% at ss_hot.
- A 54 kohm rppd from Q3l's base to ground beside the 1 kohm feed, with the
  Nx 3 bleed. Q3l kept 0.828 V at ss_cold (operating point) at 2.2 mA, but
  Q4 then carried 3.5 mA in low gain instead of 3.85 mA, and the model's
  lg_p1db read -13.03 dBm at ss_cold (transistors -12.70 dBm), short of
  -12.72 dBm.
- A 38 kohm divider with an Nx 4 bleed of 1.75 mA (Q4 at 3.78 mA). Q3l
  kept 0.831 V at ss_cold, and the model read -12.79 dBm at ss_cold
  (transistors -12.42 dBm).

- A 38 kohm divider with an Nx 4 bleed of 1.95 mA (Q4 at 4.0 mA, Q3l at
  0.826 V at ss_cold). The model bench stopped at ss_cold: ngspice's step
  fell below its floor at Q4 in stage 2's high-gain tone run at -6 dBm, so
  the bench gave no figure.

Kept: the 38 kohm divider with the Nx 4 bleed of 1.75 mA. The knee follows
Q4's low-gain current more than Q3l's, so the bleed gives back the current
that the divider takes from Q3l. The model's lg_p1db at ss_cold stays
0.07 dB short of -12.72 dBm.

Output match: tries that were not kept
--------------------------------------

Q4's collector node is about 15 to 19 fF with Lc2, a Q near 15. Each try ran
the sp bench at the four corners on a scratch copy. S22 is the worst of both
modes and all corners from 57 to 64 GHz.

- One L section from the hand calculation (209 pH, 840 ohm across it,
  17.9 fF in series): -5.4 dB, centred too low, and its loaded Q of about 3
  gives only about -9 dB at the band edges even when centred.
- One section tuned by simulation (151 pH, 200 ohm, 42 fF): -11.7 dB, but it
  gave up 2.9 dB of high-gain S21 at tt and 4.3 dB of the least in-band
  gain at ss_hot.
- A series coil into RFOUT with a shunt capacitor: -12.6 dB, but a lossy
  coil sits in the signal path and the least gain at the slow corners fell
  0.2 dB more.
- The de-Q resistor straight from c4 to vc2: the coil model's series loss
  also drops DC, so 27 uA of the stage current ran through the resistor and
  the bias bench counted it as bias current. A 150 fF block capacitor in
  series stops it, and the RF figures moved by less than 0.05 dB.

Kept: two sections, a 10 fF series capacitor to a 185 pH shunt coil and a
29 fF series capacitor to RFOUT, with 450 ohm across Lc2 (222.6 pH). The
tuning first had 205 pH on the tap. 4 fF of wire load on the tap then took
S22 to -8.9 dB at ff_cold, so the coil was retuned with the wire load in
place, and Lc1 moved from 78 to 77 pH to hold the in-band spread under 3 dB
at both ss_hot and ff_cold. With 630 ohm across Lc2, ``make crossings`` found
S22 at -7.8 dB (high gain) and -9.1 dB (low gain) with fast transistors and
slow passives at -20 C, because 10% more capacitance with the fast
transistors' smaller output capacitance detunes the two sections. 450 ohm
widens the match: -10.4 dB there and -14.7 dB or better at the CI corners,
for about 0.8 dB of the least in-band gain at ss_hot (15.6 dB). 420 ohm gave
-10.9 dB for 1 dB of gain, and the knee moved by less than 0.2 dB, because
the output stage runs out of current before voltage. The price shows at the
crossing of slow transistors with fast passives at 85 C, where the least
in-band gain is 14.8 dB against the 15 dB aimed for (15.8 dB with 630 ohm).
The two crossings pull the resistor opposite ways. A search over Lc2, the
tap coil, Lc1, the resistor and both series capacitors (15 sets on a scratch
copy, the sp bench at the four corners and both crossings) found no set
that met both crossings and every band row at the corners. The best missed
by 0.1 dB, so that miss stays listed.

Cascode headroom at the fast, hot, low-supply crossing
------------------------------------------------------

At ff, 1.9 V and 85 C Q2 has 0.757 V of Vce and Q4 0.764 V, against the
0.8 V rule. The larger Lc2 of the output match drops 6 mV more across its
model's series loss than the old 136 pH coil. On a scratch copy with the bias
block from its schematic, the cascode feeds were lengthened from 18 and
4.6 um to 23 and 8 um, and then to 24 and 9.5 um (bias bench, ff_hot_low of
the crossings configuration, ss_cold, ss_hot, tt and ff_cold). Q2 rose only
to 0.769 and 0.772 V, because the fast devices' base current is small,
while Q1 at ss_hot fell from 0.929 to 0.883 and 0.874 V. A resistive feed
from VCC cannot meet the rule there without a feed that tracks Vbe. The
bias block is drawn, so this is left for its next revision and stays
listed.

Step budget by base currents at ff_cold
---------------------------------------

The step budget (``make step-budget``) reads Q3h's base current in high gain
over Q3l's in low gain. At ss_hot it lies within 0.7 dB of the S21 step, but
at ff_cold it reads 7.5 to 9.5 dB over the samples while the S21 step reads
9.8 to 11.4 dB. Q3h's collector current is a larger multiple of its base
current than Q3l's there, so the premise that both follow one beta does not
hold at the fast corner. The S21 step of the same runs is the figure that
the rows judge, and it keeps 9 dB in every sample.

Low-gain drive held off after the MODE edge
-------------------------------------------

The first drive returned the switch's source side to ground through rhigh
(about 27 kohm) and blocked Q3l's base with 0.6 pF. At the MODE edge Q3l's
base rises about 0.9 V, and the block capacitor carried most of that step
onto the switch's source, which kept it off until the node decayed with a
time constant near 16 ns. The arm bench's transmit tone was then still
moving by 1% across its window 12 ns after the edge at tt, ss_cold and
ff_cold, so the post script refused the record and both function rows gave
no value (``signoff run signoff/varsel.toml`` of a clean-clone CI run).
2 kohm of rppd in place of the rhigh alone left the low-gain tone moving
2.7% at 4.4 ns, because the 0.6 pF still set a 1.2 ns decay. 2 kohm with a
120 fF block settles it: the tone is within 5% of its final value 2.6 to
3.1 ns after the MODE edge at the four corners (arm bench, drawn leaves
extracted, the rest schematic), and the step moved by less than 0.2 dB.

Q4 under 0.8 V after the output match
-------------------------------------

The output match's Lc2 is 222.6 pH, and the coil model carries its
60 GHz series loss (5.6 ohm) at DC too, 2.2 ohm more than the old 136 pH.
Q4 then read 0.803 V in low gain at ss_hot, and 0.796 V in one of 20
samples (bias bench). Stage 2's supply resistor is now 7 ohm instead of
10 ohm, which gives Q4 0.812 V nominal and 0.805 V in the worst sample at
ss_hot, with K still above 41 at every corner. A drawn coil's DC resistance
will be lower than its 60 GHz loss, so this margin is conservative.

Block model as the load of a transistor tone run
------------------------------------------------

Stage 1's tone sweep was first loaded by the compiled stage-2 block model
behind a 1 uF DC block at the interstage. ngspice stopped every level at
the first transient step (timestep too small at about 5 fs, reported at a
bias-block emitter), at tt. The same deck with the stage-1 model as the
load, or with 1 ohm in series with the stage-2 model, ran; the stage-2 model
alone behind 50 ohm ran too, and its input admittance with a 50 ohm load is
passive from 10 MHz to 300 GHz. The cause was not found. Each block's tone
run was then loaded by the next block's fitted input admittance at 60 GHz as
a shunt R with C or L, which missed the knee by 1 dB (next note).

Linear load in the block tone runs
----------------------------------

With stage 1's tone run loaded by stage 2's fitted input admittance, the
composed model's high-gain P1dB was 1.05 dB above the transistors' at
ss_cold (-23.29 against -24.34 dBm, clean-clone signoff run of the model
built from blocks), and 0.68 to 0.92 dB above at tt and ss_hot. The arm's
own tone run at ss_cold, with the interstage probed, showed why: stage 1
had compressed 0.54 dB at 16.9 mV on its base, while the linear load let it
compress only 0.03 dB at 21.7 mV. Q3h's base draws more current as the
interstage swings, so stage 2's input admittance rises with the level,
which no linear load holds. Each block's tone run now drives the rest of the
arm after its cut, the cuts joined again by 0 V sources, so the next block's
own input loads it. Stage 1's high-gain sweep now runs from -32 to 0 dBm
above its -50 dBm reference, in place of -20 to +4 dBm, to bracket its new
knee and to reach past the expansion that a faulted stage 2 gives it. On a scratch copy of the ss_cold run the composed
P1dB came to -24.28 dBm in high gain and -15.22 dBm in low gain, against
-24.34 and -15.22 dBm from the transistors. The clean-clone signoff run
with the gain-mode cell still schematic then gave high-gain knee errors of 0.57, 0.78, 0.06 and 0.94 dB at tt,
ss_hot, ss_cold and ff_cold, against 0.68, 0.92, 1.05 and 0.07 dB with the
linear load. What is left comes from the tanh, matched at each block's
1 dB point: loaded by stage 2, stage 1 compresses early and levels off at
ss_hot, and sets in late and sharply at ff_cold.

Noise source of the block models
--------------------------------

The first stage models put en in series with a voltage branch from the pin
to an inner node. That branch was not the cause of the stall above (the
same deck failed without it), but the stage's equations now take the pin
voltage less en, which is the same series source without a branch of its
own.

Stage 2 drawn: the band moved down
----------------------------------

With stage 2 extracted in place of its schematic and wire loads, and the
coils as they were, the high-gain band moved down by about 2 GHz: at ss_hot
the peak read 55 GHz (row: at least 57), the least in-band S21 14.17 dB
(row: at least 15) and the spread 3.62 dB (row: at most 3), and S21 at
60 GHz fell from 17.54 to 16.65 dB (``signoff sim signoff/varsel.toml sp
--corner ss_hot --samples 0``, before and after). The cause is the drawn
load: c4 carries 7.2 fF against its 4 fF estimate, mid 25 fF against 4 fF,
and e2 11 fF, which the schematic had not held. Adding those loads to the
schematic alone reproduced the shift (peak 55.5 GHz). Lc1, Lc2 and Lout
were retuned on the extracted arm by a coordinate search over the four
corners (scratch script, not kept): Lc1 77 to 70.5 pH, Lc2 222.6 to 220 pH,
Lout 185 to 197 pH. Two rows then needed more (next notes).

NF over mismatch after the retune
---------------------------------

With Lc1 at 70 pH the high-gain NF at ss_hot read 6.39 dB nominal and
6.7074 dB in sample 9 of 20, against 6.7 dB (row hg_nf_kept_mismatch).
Lc1 moved the stage-1 gain at 60 GHz, and the larger drawn mid node adds
Q4's noise (8% of the added noise at ss_hot, from the nf bench's
contributions). Lc1 at 72 pH took only 0.03 dB off and cost the band's
least S21. Lin at 108 pH in place of 114 pH moves the input match toward
the noise match at ss_hot: 6.31 dB nominal and 6.61 dB in the worst
sample, with S11 still under -9 dB at every corner.

Step across the band over mismatch at ff_cold
---------------------------------------------

After the retune, the gain step at 64 GHz at ff_cold read 13.62 dB nominal
and 14.037 dB in sample 14 of 20, against 14 dB (row
step_band_greatest_mismatch). Le2 at 41.5 pH in place of 39.7 pH lowers
the high-gain S21 at the top of the band at the fast corner more than the
low-gain S21: 13.26 dB nominal and 13.958 dB in the worst sample, with Lc1
at 70.5 pH to keep the ff_cold peak at 63.5 GHz.

Bias bench probes after extraction
----------------------------------

The bias bench read Q3h's current as the sum of its three instances
(@q.xdut.xlna2.xq3ha.qnpn13g2[ic] and the others). The extracted stage 2
merges the three parallel units, and a merged device keeps no instance
name, so the bench stopped at that vector. It now reads the current in Le2,
which is Q3h's emitter current in high gain (Q3l is off there) and Q3l's in
low gain; the rising MODE edge is judged on it. The bleed is one device and
keeps its name, and its Vce now joins the low-gain headroom figures.

The bleed's own headroom: tries that were not kept
--------------------------------------------------

Once the bias bench read the bleed's Vce too, the Nx 4 bleed had 0.809 V
at ss_cold nominal and 0.7996 V in one of 20 samples, against the 0.8 V of
every device (bias bench with stage 2 extracted). As a copy of Q3l's
replica, its emitter sits at the replica's emitter drop whatever its
ratio, about 20 mV above Q3l's emitter. Each try below was drawn, passed
DRC and LVS, and was run on the extracted arm.

- The bleed as Nx 3 with its ballast at 3.25 um: at 0.58 mA a unit its
  Vbe is about 7 mV higher, so its emitter sits lower (0.8213 V at ss_cold
  with the schematic). Over 20 samples the smaller device's current spread
  more (sigma 0.082 mA against 0.059 mA), and its Vce read 0.7954 V at
  ss_cold in the worst sample, lower than before.
- A divider at the bleed's base (1 kohm from vbl over 44 kohm of rhigh to
  ground) with the ballast widened to keep 1.75 mA gave the bleed 0.8324 V
  at ss_cold nominal, but its 23 uA from vbl took Q3l from 2.04 to
  1.97 mA. With Q3l's feed cut from 1 to 0.8 kohm to give that back, the
  lower feed loads Q3l's base at 60 GHz, and the step at 64 GHz at ff_cold
  rose from 13.26 to 13.61 dB nominal.
- The same divider with Q3l's feed kept and Rdeg widened from 4 to 4.2 um
  to give Q3l's current back (2.04 mA at ss_cold): the step at ff_cold over
  20 samples then reached 14.15 to 14.33 dB in sample 16 against the
  14 dB row, over four retunings of Lc1, Le2 and Lc2, where the arm
  without the divider reads 13.83 dB.

Kept: the Nx 4 bleed without a divider at its own base. Its Vce stays on the pending list
with its best figure. Raising mid needs a higher cascode base, which would
take Q4 under 0.8 V in high gain at ss_hot (0.810 V there over the
samples); the cascode feeds that track Vbe, planned with the bias block's
second revision, are the way to give both room.

The composed knee with stage 2 drawn
------------------------------------

With all five leaves extracted, the model's high-gain P1dB stood 1.09 dB
above the transistors' at ss_cold (row model_hg_knee: within 1 dB), and
0.80 dB at ss_hot, 0.26 dB at tt and -0.77 dB at ff_cold; low gain read
-0.65 to -0.75 dB (model bench, each corner on a scratch copy, no mismatch
samples). Each block's tanh was matched to the block's own 1 dB point. The
block sweeps show why that point misleads for stage 1: loaded by stage 2,
stage 1 compresses early and then levels off (at tt 0.41 dB at 14.5 mV,
0.94 dB at 23 mV, 1.08 dB at 36 mV, 1.03 dB at 57 mV; at ss_hot 0.13,
0.02, 0.20 and then 1.02 dB), so its 1 dB point lies far out on that
plateau, while stage 2 follows a tanh to 1 dB.

- The tanh fitted by least squares to each block's compression from 0 to
  1.5 dB: the high-gain error at ss_cold stayed at 1.11 dB.
- Both blocks matched at 0.5 dB: high gain 0.82 dB at ss_cold, 0.44 dB at
  tt and 0.06 dB at ff_cold, but 1.19 dB at ss_hot, past the row; low gain
  0.12 to 0.24 dB.
- Kept: stage 1 matched at 0.5 dB and stage 2 at 1 dB (composed model rerun
  from the same block sweeps, then the model bench at each corner, all
  five leaves extracted, no mismatch samples):
  high gain +0.35, +0.82, -0.12 and -0.70 dB at ss_cold, ss_hot, tt and
  ff_cold, low gain -0.35, -0.37, -0.19 and -0.42 dB. The model's low-gain P1dB reads -12.65 dBm at ss_cold,
  -11.42 dBm at ss_hot, -13.73 dBm at tt and -15.45 dBm at ff_cold.

Output match at the fast crossing after stage 2 was drawn
---------------------------------------------------------

``make crossings`` with all five leaves extracted reads S22 at
ff_passive_wcs (fast transistors, worst-case passives, 2.1 V, -20 C) at
-7.57 dB in high gain and -9.21 dB in low gain against the project's
-10 dB, where the arm with stage 2 as a schematic read -10.36 and
-11.48 dB. The drawn stage 2 adds about 3 fF at c4 and 21 fF at mid
(section Stage 2 drawn: the band moved down), and Lout was retuned from
185 to 197 pH at the four corners, which left the match's margin at the
corners and none at the crossing with the largest plates: S22 there is
above -10 dB across most of the band, not at one edge. The same run reads
the high-gain NF at ss_passive_bcs at 6.4035 dB against the kept 6.4 dB
(6.28 dB before). Tries on scratch copies with all five leaves extracted,
none kept (``signoff sim
crossings/varsel_crossings.toml sp --corner ff_passive_wcs --samples 0``
and the nf bench at ss_passive_bcs; no mismatch samples):

- Lout alone: 155, 170, 185 and 210 pH in place of 197 pH give a
  high-gain S22 at the crossing of -6.83, -7.76, -7.98 and -6.84 dB (low
  gain -8.34, -9.38, -9.90 and -8.11 dB).
- Lc2 at 214 pH in place of 220 pH: -7.40 dB (low gain -8.89 dB).
- Lc2 at 214 pH with Lout at 175 pH: -8.19 dB (low gain -9.80 dB), the
  best of these, still 1.8 dB short. The coils outside the core do not
  reach -10 dB at this crossing; the output match's plates and the 450 ohm
  across Lc2 lie in the drawn stage 2 and are the next handles.
- For the NF: Lin at 103 pH reads 6.354 dB at ss_passive_bcs, Lin at
  106 pH 6.382 dB, Lin at 113 pH 6.465 dB and Lc1 at 72 pH 6.380 dB (Lc1
  at 72 pH had cost the band's least S21 at ss_hot, section NF over
  mismatch after the retune). Lin at 106 pH already moves the ff_cold
  peak from 63.5 to 64 GHz. With Lin at 103 pH the sp
  rows hold at the four corners without samples and the NF at ss_hot reads
  6.256 dB, but the ff_cold peak moves to 64 GHz, the band row's edge, and
  the high-gain S11 at ff_cold from under -9 to -8.85 dB. It is not taken
  in this work, because the rows over mismatch were not rerun with it.

Record runs stopped by a missed row
-----------------------------------

``make linearity`` stopped after its model bench run at tt exited 1.
``signoff sim`` exits 1 when a row misses, and it judges every row at the
corner asked for, also the knee-lift rows bound to one other corner each,
so since those rows came in every model bench run exits 1. The record
scripts took any exit but 0 as a failed run. They now take exit 1 where the
bench printed its figures for that corner and every row line is a met or
missed verdict with at least one missed (varsel/runs.py, with short tests);
any other exit still fails. ``make sim`` of the clean-clone CI run stopped
the same way at its model bench, and now takes the same check.
