Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and
the fix now in the cells or benches. Figures are from schematic runs at the
corner named, with the parasitic estimates, in the design sweeps that sized
the coils.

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
