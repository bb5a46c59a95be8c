Design review
=============

The plan of the arm was reviewed before design by reading and hand
calculation. A second reading of the plan added one case. The first table
keeps each failing case in our own terms, its severity, the fix or the reason
for none, what covers it, and where it stood after the first transistor cut,
on the schematic netlists with the estimates of the planned geometry
(``make test`` on 2026-12-23). Findings 6, 10, 12 and 13 give the redesigned
bias instead, as listed in the note Bias and gain mode.

The second table keeps the findings of a second reading, made after the
first cut, and gives their state with the core drawn. Its figures are from
``signoff run signoff/varsel.toml`` and ``signoff run
signoff/varsel_core.toml`` on 2026-12-24, with varsel_trsw, varsel_lna1 and
varsel_bias extracted and the rest schematic, unless the entry names
another run.

The third table keeps the findings of a third reading, made after the core
was drawn and the model built, and gives their state after stage 2 was
redesigned for the band. Its figures are from ``signoff run
signoff/varsel.toml`` of ``make test`` on 2026-12-24, with varsel_trsw,
varsel_lna1 and varsel_bias extracted and stage 2, the gain-mode cell and the
coils schematic, unless the entry names another run.

The fourth table keeps the findings of a fourth reading, made after stage 2
was centred on the band, and gives their state after the model was built
from blocks. Its figures are from ``signoff run signoff/varsel.toml`` of
``make test`` on 2026-12-24 (clean clone, empty HOME), with the same leaves
extracted and the rest schematic, unless the entry names another run.

Plan figures against the PDK
----------------------------

The plan rests on two device figures. Both come from ``make tables``
(schematic table benches, see the sizing tables note).

- Ron*Coff of sg13_lv_nmos at ss_hot and 1.14 V is 0.416 ps for the device
  alone, or 0.52 ps with the 145 fF of Coff that the plan budgets at 225 um.
  The plan needs about 0.6 ps or less, so the PDK agrees with it.
- Q1 is Nx 20 (four Nx 5 instances) at about 4.5 mA, 0.22 mA a unit. The
  NFmin of npn13G2 at 0.25 mA a unit and 60 GHz is 1.60 dB at tt and 2.44 dB
  at ss_hot, within 0.01 dB of its best density. Ropt is about 20 ohm for
  Nx 20, against the plan's 11 ohm source level, which costs about 0.3 dB of
  mismatch at the device.
- The plan budgets Lin plus stage 1 at 5.0 dB at ss_hot. We did not
  simulate that part on its own. The whole arm gives 7.35 dB at ss_hot
  against the plan's total of 6.8 dB, so the arm is 0.55 dB worse than its
  budget and meets the 7.5 dB row by 0.15 dB.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - 1
     - Cres as one plate self-resonates near 54 GHz and adds about 12 pH, so
       isolation at ss_hot falls to about 12.5 dB while a bench with a plain
       cap_cmim passes.
     - high
     - Four 20.4 um plates with 19.2 um feeds. The estimates add each
       plate's and feed's L and R from the RF MIM equations and size Cres to
       resonate the whole loop (60.06 GHz, 0.14 ohm left).
     - iso bench at every corner; tests of the estimate script against a
       plate of known size
     - 17.63 dB worst (ss_hot), from an own isolation check, because
       signoff could not run the row then (finding 17 has it now)
   * - 2
     - With 130 fF of Coff and 3 mA in stage 1 the antenna appears as 7 ohm
       and NF reaches about 7.8 dB at ss_hot.
     - high
     - Lsh (74.7 pH) with Csh resonates part of Coff. Stage 1 is Nx 20 at
       about 4.5 mA.
     - nf bench at every corner; the npn13G2 table
     - 7.35 dB worst (ss_hot), met by 0.15 dB
   * - 3
     - S11 at the 7 ohm level moves with Q1's cje over the hbt corners to
       -6 to -7 dB.
     - high
     - The same Lsh, and S11 tuned at tt, ss_hot and ff_cold together.
     - sp bench, hg_s11 and lg_s11, at every corner
     - -9.86 dB (high gain) and -10.00 dB (low gain) worst, at ff_cold
   * - 4
     - An NMOS across Rdeg in the RF emitter shorts it with its own
       capacitance, so the step stays at 4 to 8 dB.
     - high
     - Stage 2 split into Q3h and Q3l with a shared cascode. The gain-mode
       cell moves only the DC reference. See finding 9 for the interstage
       loading that this alone did not cure.
     - sp gain_step and lg_k at every corner; arm settling after the MODE
       edge
     - step 8.95 (ss_hot) to 12.72 dB (ff_cold); tone settled 1.5 to
       1.9 ns after the MODE edge
   * - 5
     - Ideal decoupling hides a cascode oscillation near 100 GHz.
     - medium
     - The estimates carry the cascode and VCC decoupling returns (5.2 and
       4.3 pH). 15 ohm of rppd sits in series with each cascode base
       decoupling.
     - sp K and abs(Delta) at every corner
     - K 3.67 (high gain) and 3.07 (low gain) worst, at ff_cold
   * - 6
     - A 100 uA mirror inside 0.5 mA cannot hold each stage at its density,
       and a 100 kohm bench source steals IREF.
     - medium
     - An npn mirror and an hv PMOS multiplier feed the replicas at each
       stage's own density. Each replica carries its stage's base feed and
       emitter loss, scaled by the area ratio. IREF has 1 Mohm.
     - bias bench at every corner (``make stages``); hg_power and its
       mismatch row
     - stage 1 4.88 to 5.13 mA, stage 2 2.96 to 3.12 mA in high gain and
       2.58 to 2.66 mA in low gain, 21.30 mW at tt (finding 12)
   * - 7
     - The switch shorts ANT in transmit, so a transmitter joined at ANT
       would lose about 15 dB.
     - medium
     - None in this arm. The junction lies a quarter wave ahead of ANT,
       and 0.3 dB of NF margin is kept for it.
     - none until the transmit arm is built
     - unchanged
   * - 8
     - The crossings named a CI corner instead of passives against
       transistors.
     - low
     - Crossings are ff at 1.9 V and 85 C, ss transistors with bcs passives,
       and ff transistors with wcs passives.
     - ``make crossings``, recorded in runs/
     - built and run once, every row met at the three crossings (the
       crossings record)
   * - 9
     - Q3h loads the interstage to about 40 ohm, Q3l with Rdeg hardly at
       all, so the interstage voltage rises about tenfold in low gain and
       the step falls to 5.4 dB.
     - high
     - A small Cic for each base (33 fF to Q3h, 10 fF to Q3l) transforms
       Q3h's input up toward the tank and divides Q3l's drive.
     - sp gain_step at every corner
     - met, see finding 4
   * - 10
     - An NMOS pair against a fixed level with PMOS loads puts 1.6 to 1.9 V
       across the off lv device at 2.1 V. A PMOS shunt in its place leaves
       Q3h with 0.24 mA in low gain at ss_hot.
     - high
     - An NMOS gated by MODE shunts Q3l's replica, and an NMOS gated by
       Q3l's replica node shunts Q3h's. No terminal pair sees more than
       1.26 V, and vb3l depends on MODE alone, so there is no loop.
     - sp gain_step at every corner; arm bench
     - Each shunt sinks 1.3 times its source at ss_hot with 0.15 V across
       it. The shunted node sits at 0.06 to 0.11 V at every corner
       (operating points of the bias deck, not a bench figure).
   * - 11
     - Lc1 and Lc2 on one decoupled node close a loop between the stages
       through the decoupling return (K -6.5 near 40 GHz at tt).
     - high
     - Each coil has its own node behind 10 ohm of rppd, with its own
       decoupling and return.
     - sp K at every corner
     - met, see finding 5
   * - 12
     - Each replica and mirror device is one npn13G2 instance, so the
       kit's 10% area mismatch moves the supply power by about 25% over
       20 samples.
     - medium
     - The reference and mirror devices are eight Nx 1 each with 8 kohm
       under each emitter, the stage-1 replica averages four, Q3h's two,
       and Q3l's single replica is ballasted by six times Rdeg. The bias
       takes 2.64 mA with IREF.
     - hg_power_mismatch, hg_gain_mismatch, gain_step_mismatch and
       hg_nf_mismatch
     - 19.63 to 22.79 mW at tt. Step 8.43 to 13.37 dB and gain 17.97 dB
       worst over every corner. NF misses in one sample of 20 at ss_hot
       (7.59 dB), which has the highest stage-1 current of the 20.
   * - 13
     - Q3l's Vce in low gain is 0.75 V at ss_cold with the Rdeg drop, below
       the plan's 0.8 V headroom.
     - low
     - Rdeg is 54 ohm at about 2.6 mA, so it drops 0.15 V. Q4's base feed
       is 2.5 kohm, whose drop grows with temperature as beta falls.
     - bias bench, the Vce of each device at every corner
     - Q3l 0.824 V at ss_cold and Q4 0.811 V at ss_hot. Every device holds
       0.8 V at each corner and in each of 20 samples (0.802 V lowest).
   * - 14
     - Counting the drain-source coupling twice, once in the estimate and
       once in what Magic extracts, is not pessimistic for a tuned input.
       10 fF too many in the netlist moves the reflection by about 0.09 in
       silicon, and about 5 fF uses up the S11 margin while both S11 rows
       still pass.
     - medium
     - After extraction, the Cds estimate carries only what remains once
       the coupling that Magic reports is taken off, and S11 is run at both
       ends of that remainder's uncertainty. This replaces the plan's
       wording that the double count is a pessimism we keep. The rule is
       in the description of the estimate script.
     - sp hg_s11 and lg_s11 after extraction; ``make cds-bounds``
     - built. The drawn switch's Cds estimate (22.0 fF) is below the
       38.1 fF that Magic reports from ANT to SRC, so the remainder is
       zero at both ends of its uncertainty (the Cds bounds record)

Second round, after the first cut
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - 15
     - At 60 GHz the cascode Q2 adds 41% of the arm's noise at tt, Q1 23%,
       and the 15 ohm in series with Q2's base decoupling 11%. At ss_hot Q2
       and that resistor reach 57%, so the margin lies in stage 1, not in
       the switch width.
     - high
     - Q2 is two Nx 7 halves, sized for base resistance. No resistor sits
       in its base path at 60 GHz: one plate goes straight to the return
       and the other sits behind 40 ohm as a parallel damping branch. The
       nf bench prints the five largest contributions at every corner.
     - nf bench, hg_noise1_pct to hg_noise5_pct at every corner
     - at ss_hot Q2's halves are 18.0% each and Q1's quarters 7.6% each;
       at tt Q2's halves 14.3% each, Lsh 11.2%, Lin 9.0%
   * - 16
     - Mismatch ran at tt only. At ss_hot 6 of 20 samples missed the NF
       row (7.91 dB) and 2 the step (7.74 dB).
     - high
     - The mismatch rows run at every corner. The bias is averaged
       (finding 18), and Q3l's interstage capacitor (9.6 fF) centres the
       step's spread between ss_hot and ff_cold.
     - hg_nf_mismatch, hg_gain_mismatch and gain_step_mismatch at every
       corner
     - NF 6.47 dB worst (ss_hot, sample 11), S21 17.36 dB or more, step
       8.38 (ss_hot) to 13.53 dB (ff_cold). The step keeps only 0.38 dB
       at ss_hot, see the note Bias and gain mode. In the worst NF sample
       one half of Q2 adds 20.1% of the noise and the other 16.4% (18.0%
       each nominal), so that tail comes from the stage devices' own area
       draws more than from the bias
   * - 17
     - The tx_isolation row had no reason for a deck with no supply, so
       signoff could not judge it and an own check stood in.
     - medium
     - The locked row gives its reason, and the own check is removed.
     - tx_isolation in both configurations
     - 17.52 dB worst (ss_hot) on the extracted switch, in both
   * - 18
     - Averaging every replica over four instances at its stage's density
       takes the bias to about 5 mA and the worst sample to about 28 mW,
       while averaging the reference pair alone leaves the step's tail near
       8 dB.
     - high
     - Reference and mirror as eight Nx 1 each in common centroid, with
       8 kohm under each emitter, the stage-1 replica over four, Q3h's
       over two, Q3l's single one ballasted by six times Rdeg.
     - bias bench with 20 samples; hg_power_mismatch; gain_step_mismatch
     - bias 2.64 mA with IREF, 21.50 mW at tt, 22.68 mW in the worst of
       20 samples
   * - 19
     - The 5 um gain-mode NMOS cannot sink an averaged replica's current at
       ss_hot, so Q3h and Q3l are both partly on and the step falls to 2 to
       5 dB.
     - high
     - Each shunt sinks 1.3 times its source at ss_hot at its own gate
       drive, with 0.15 V across it (3.9 um and 14.35 um).
     - sp gain_step and gain_step_mismatch at ss_hot
     - the shunted node sits at 0.06 to 0.11 V at every corner (operating
       points of the bias deck); step met in every sample at every corner
   * - 20
     - The NF budget does not close once the mismatch tail and extraction
       are stacked on the first cut.
     - high
     - Schematic goal at ss_hot of 6.6 dB nominal and 7.2 dB in the worst
       sample, extraction at most 0.3 dB, and the 0.3 dB kept for the SPDT
       junction only if it is reached.
     - nf bench at ss_hot with 20 samples, schematic and extracted
     - schematic core 5.79 dB nominal and 5.96 dB worst (the schematic-core
       record), extracted 6.23 and 6.47 dB. Extraction costs 0.44 dB
       nominal, more than the 0.3 dB budgeted, because the drawn switch
       puts 24 fF on ANT and 38 fF from ANT to SRC and the match had to be
       retuned (Lsh 58 pH, Lin 114 pH). The junction's 0.3 dB is kept: the
       worst sample is 1.03 dB under the row
   * - 21
     - Q3l's Vce in low gain is 0.73 V at ss_cold, and Q2 and Q4 are lowest
       at ss_hot, where the rule was not applied.
     - medium
     - The 0.8 V rule at ss_cold and ss_hot with every drop counted. Q4's
       base feed is 2.5 kohm, Rdeg drops 0.15 V, and Q2's feed is 9.7 kohm
       once Q2 grew to Nx 14.
     - bias bench, the Vce of each device at every corner
     - 0.811 V least (Q4 in low gain, ss_hot), Q3l 0.824 V at ss_cold. At
       the ff, 1.9 V, 85 C crossing Q2 has 0.757 V and Q4 0.770 V, below
       the rule with no row missed (the crossings record)
   * - 22
     - The plate returns ret1 to ret4 and stage 1's dec are ports apart
       from gnd, while drawn ground bars would join them, so LVS fails.
     - high
     - They stay labelled pins of their own in the drawn leaves, and the
       estimates join them to gnd at the level above.
     - LVS of the three leaves; the layout fault that joins the bars
     - LVS matches on every leaf, and the planted fault is caught by LVS
   * - 23
     - After the CTL edge the switch source settles through 50 kohm against
       2.5 pF (about 135 ns), so Ron and the isolation creep.
     - medium
     - SRC returns through about 200 ohm of rppd, across the resonated Cres
       at 60 GHz.
     - arm bench, tx_settle_ns
     - the TX tone is within 0.5 dB 1.80 (ff_cold) to 2.74 ns (ss_cold)
       after the edge. NF unchanged to 0.1 mdB (schematic, tt and ss_hot)
   * - 24
     - No row bounds the output match or the low-gain flatness (S22
       -3.2 dB, low gain 2.6 dB higher at 64 GHz than at 60 GHz).
     - low
     - None in the rows. Both go in the datasheet.
     - sp bench; the datasheet
     - the datasheet's band table gives S22 and the low-gain S21 at 57 and
       64 GHz at every corner, from the sp bench of the signoff run

Third round, across the band
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - 25
     - The arm is tuned above its band. The high-gain peak lies at 65 GHz at
       tt and 69 GHz at ff_cold, the gain rises 7.2 to 7.9 dB across 57 to
       64 GHz there, and the step comes from that slope, falling from 11.6
       to 6.9 dB across the band at ss_hot.
     - high
     - The step is set by a resistive drive (finding 26), and then Lc1 and
       a two-section output match are stagger-tuned.
     - sp bench: hg_band_gain, hg_band_spread and hg_band_peak at every
       corner
     - peak from 57.0 GHz (ss_hot) to 63.5 GHz (ff_cold), spread 2.85 dB
       worst (ff_cold), least in-band S21 15.58 dB (ss_hot)
   * - 26
     - With Q3h and Q3l driven alike, Q3l's degenerated input loads the
       interstage far less than Q3h's, the interstage rises in low gain and
       the step nets only 3 to 6 dB.
     - high
     - In low gain an sg13_lv switch gated by vbl joins a series branch of
       45 fF and 33 ohm from the interstage to Q3l's base, and Q3l has no
       other coupling. The branch loads the interstage about as Q3h does in
       high gain, and its loss moves against Q3h's beta over the corners.
       Design failures gives the tries.
     - gain_step, gain_step_mismatch, step_band_least and
       step_band_greatest, with and without mismatch, and
       gain_step_margin_mismatch at every corner; ``make step-budget``
     - step 10.8 to 12.0 dB across the band at the four corners, 10.17 to
       13.15 dB over 20 samples, 10.18 dB least at 60 GHz (ss_hot). The
       budget sheet below, before the tanks moved, kept 9 dB of S21 step in
       every sample. Its base-current ratio falls to 7.5 dB at ff_cold,
       where the two branches' beta differ
   * - 27
     - At the low-gain knee the interstage swings past what Q2's 0.9 V of
       Vce allows (0.70 V peak at -12 dBm at ss_cold), so stage 1
       compresses first.
     - medium
     - Q3h's coupling is 125 fF, so Q3h's input rather than the coupling
       sets the interstage load, and the interstage halves in both modes.
       The knee then moves to the output stage, and centring the tanks
       raised the low-gain S21 at the fast corner, so the row is still
       missed.
     - model lg_p1db at every corner; ``make linearity`` with Q2's least
       Vce
     - missed. In low gain at -12 dBm the interstage swings 0.39 V peak at
       ss_hot, 0.50 V at ss_cold and 0.61 V at tt, and Q2 keeps 0.51 to
       0.57 V of Vce at the knee (the linearity record). Model P1dB
       -13.23 dBm best (ss_hot), -19.31 dBm worst (ff_cold). See Design
       failures
   * - 28
     - RFOUT is not matched (S22 -1.0 to -2.1 dB in band), and one L section
       holds -10 dB over only about 1.3 GHz either side of its centre.
     - medium
     - Two sections (10 fF, a 185 pH shunt coil, 29 fF) with 450 ohm
       across Lc2 (222.6 pH), giving up 1.3 dB of the high-gain S21 at
       60 GHz at ss_hot. No current was bought back. Stage 2's
       supply resistor is 7 ohm, because the larger Lc2 drops more DC in
       its model.
     - hg_s22 and lg_s22 at every corner; the K and abs(Delta) rows
     - S22 -14.73 dB worst (low gain, ff_cold), -10.4 dB at the fast,
       cold crossing with slow passives (the crossings record); K 56.8
       least (ff_cold), abs(Delta) 0.953. The least in-band S21 at the
       slow-transistor, fast-passive crossing is 14.8 dB, listed as open
   * - 29
     - Both circuit faults patch stage 2's schematic, and once stage 2 is
       drawn neither patch changes what is simulated.
     - high
     - Stage 2 is still a schematic in this work, so both faults stay
       there as small patches. The first, whose capacitors are now alike in
       kind, becomes another slip of the new stage 2: the drive switch gated
       by vbh. Each will move into the drawing with stage 2.
     - signoff faults of the arm's configuration
     - the switch on vbh fails gain_step (18.8 dB at ff_cold). The narrow
       damping no longer drops K below 1, because the output match loads
       Q4, and it fails hg_gain (10.5 dB at ss_hot) and moves the model's
       gains
   * - 30
     - A standby that pulls the reference down must pull the PMOS mirror's
       3.6 to 5 pF of gate down 0.6 V from 0.1 mA on waking, 20 to 30 ns
       against a 20 ns target.
     - medium
     - Not built in this work. The wake is to be judged in the bias bench
       within 50 ns at every corner.
     - none yet
     - not built
   * - 31
     - A model of blocks fitted into 50 ohm misses the cascade by -3.6 to
       +6.4 dB, because stage 1's output and stage 2's input reflect 0.8 and
       0.65 against 50 ohm.
     - medium
     - Each block model holds its Y-parameters from 1 to 110 GHz, fitted from
       its own block bench, and the blocks are composed only in the model.
     - model bench: each block's fit error and the composition against the
       transistor arm
     - built; at tt and ff_cold the composition is within 0.13 dB at 60 GHz
       (model bench, after this change)
   * - 32
     - The model's 60 GHz agreement is zero by construction, because the
       model is fitted to the run it is compared with.
     - medium
     - The model of blocks (finding 31).
     - model_hg_gain and model_lg_gain
     - built; the rows now read 0.01 to 0.12 dB over the four corners
       (clean-clone signoff run of the model built from blocks)

Checked in that reading with no finding: the Edwards-Sinsky mu of at least
1.000 in both modes and in transmit at the four corners, the NF at ss_hot
recomputed from a 290 K source, the settling after the MODE and CTL edges,
K with a matched output, the standby NMOS's voltages, the supply ring on
waking, the order of the shunts on waking in low gain, Q3l's Rdeg drop, and
the effect of centring stage 1 on S11 and stage 2's noise.

Fourth round, after stage 2 was centred on the band
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - 33
     - The model rows cannot fail. The model was fitted to the whole
       transistor arm at each corner and compared with that same run, so
       they read 0.0004 dB at every corner, while the specification asks for
       the model's parameters from block runs.
     - high
     - A model of blocks (switch, stage 1, stage 2), each fitted from its
       own block bench and composed only in the model. No block is held to
       its own 60 GHz S-parameters: each is an equivalent circuit fitted
       from 1 to 110 GHz, so the composition can miss.
     - model_hg_gain and model_lg_gain on the composition; each block's fit
       error printed; the project rows model_hg_band, model_lg_band,
       model_hg_nf, model_hg_knee and model_lg_knee
     - built. The locked rows read 0.035 to 0.122 dB in high gain
       and 0.007 to 0.025 dB in low gain over the four corners. Each
       block's own fit error is 0.006 to 0.079 dB in band. The composition
       keeps S21 within 0.16 dB across the band in high gain and 0.31 dB in
       low gain (ff_cold), NF within 0.011 dB, and each knee within 0.94 dB
       of the transistors (high gain, ff_cold). Each block's knee is fitted
       with the rest of the arm after its cut as its load; a linear load in
       its place put the high-gain knee 1.05 dB off at ss_cold (Design
       failures)
   * - 34
     - The low-gain knee is out of reach at ff_cold: -19.33 dBm from the
       transistor sweep, with the interstage at 0.80 V peak at -12 dBm and
       Q2 at 0.46 V of Vce. On scratch copies, a 1.3 mA low-gain bleed into
       Q4's emitter gave -16.56 dBm (-12.63 dBm at ss_cold), IREF
       proportional to temperature -20.09 dBm, the bleed with Q3l's current
       doubled and Rdeg halved -17.91 dBm, and the bleed with a switched
       150 ohm shunt at c4 -15.75 dBm at a cost of 3.3 dB of high-gain S21.
       c4's swing of about 0.57 V peak, not the current, sets the output's
       knee.
     - medium
     - The bleed is kept, with Q3l's headroom at ss_cold given back first.
       The row stays listed with this analysis.
     - model lg_p1db at every corner; ``make linearity`` at ff_cold; the
       bias bench's Vce in both modes
     - built: the bleed is Q3l's replica four times over, fed from vbl,
       1.73 to 1.78 mA over the four corners, off in high gain (doc/bias.rst).
       With all five leaves extracted the model's low-gain input P1dB reads
       -13.73, -11.42, -12.65 and -15.45 dBm at tt, ss_hot, ss_cold and
       ff_cold (model bench, no samples), 3.03, 1.81, 2.57 and 3.86 dB above
       the knees before the bleed. The full transistor sweep of ``make
       linearity`` (2026-12-25) reads -13.52, -11.04, -12.28 and -14.98 dBm,
       with Q2 at 0.294 V of Vce at the ff_cold knee and the interstage at
       0.790 V peak at -12 dBm. The lift misses its 2.5 dB at ss_hot, and the
       specification's -12 dBm is met at ss_hot only; both stay on the
       pending list. Q3l keeps 0.831 V at ss_cold, and the bleed's own Vce
       reads 0.7996 V in one of 20 samples there, also on the pending list
   * - 35
     - A circuit fault patched into a drawn leaf's layout alone stops at the
       layout-versus-schematic match that extraction runs first, so the
       bench named in the fault's entry never sees it.
     - high
     - A circuit slip in a drawn leaf patches its schematic and its drawing
       alike (build = "make layout"), so LVS matches and the extracted leaf
       carries the slip.
     - signoff faults of the arm's configuration, with LVS of the faulted
       leaf passing
     - built: stage 2 is drawn, and both faults patch its schematic and its
       drawing alike, with build = "make layout" in their entries. On
       patched copies of the extracted arm the drive switch on vbh reads a
       step of 16.31 dB at ff_cold (gain_step fails) and the narrow damping
       a high-gain S21 of 11.13 dB at ss_hot (hg_gain fails). In the
       clean-clone .ci/run of 2026-12-25 the faults check passes 2 of 2 on
       the arm and 1 of 1 on the core, with LVS of each faulted leaf. Section Circuit faults in stage 2 gives both
   * - 36
     - The bias revision planned to switch the idle stage-2 source off.
       After a rising MODE edge vb3l would then discharge only through its
       replica's junction (still near 0.7 V after 100 ns at tt), so the
       gain-mode shunt and the drive switch would stay on in high gain.
       MODE cannot turn a PMOS source off under 2.1 V either, and no bench
       has a rising MODE edge.
     - high
     - Both sources keep running and the idle one stays shunted; the saving
       comes from the replica ratios (about 1.3 mA). A rising MODE edge
       joins the bias bench.
     - bias bench: vb3l, vb3h and Q3h's current after a rising MODE edge at
       tt and ff_cold
     - part built: the bias bench has a rising MODE edge at 40 ns and reads
       the return of stage 2's current, of Le2's current (Q3h's once Q3l is
       off, since the extracted stage 2 keeps no name for Q3h's merged
       units), of vb3h and vb3l, and the bleed turning off, at every corner
       (doc/bias.rst). The sources' revision stays with the bias block's
       second revision
   * - 37
     - A standby that only pulls the reference down lets the mirror's gate
       discharge through its own falling current, so the stage currents
       fall as (1 + t/19 ns) to the power -2 and stay above 0.1 mA for
       hundreds of ns. The arm bench's transmit window would see a drifting
       tone, and a window late enough needs several hundred thousand points
       a corner.
     - high
     - The mirror is switched off actively (its gate to VCC through an hv
       device, the replica nodes shunted by CTL-gated lv NMOS), its gate
       charge is cut for the wake, and current and wake are judged in the
       bias bench with no tone.
     - bias bench at every corner: transmit current and wake; the arm bench
       within 40,000 points
     - not built (transmit standby); finding 30 stays open with it
   * - 38
     - The model of blocks has no transmit state for the stages. Once
       standby is built, the model would join the transmit switch to biased
       stages and draw 21.5 mW where the transistors draw about 0.2 mW.
     - medium
     - With standby, the stage blocks are also fitted at CTL high, and the
       transmit current comes from the bias bench.
     - model bench: transmit S21 and supply current against the transistor
       arm
     - not built. Until standby is built, the transistor stages keep their
       high-gain bias in transmit, as the model's do. The composed model's transmit S21 is
       within 0.12 dB of the transistors' at 60 GHz and within 0.16 dB
       across the band at every corner. The transmit supply current is not
       compared yet
   * - 39
     - The band rows leave little room for drawing stage 2: peak 57.0 GHz
       against 57 at ss_hot, least in-band S21 15.58 dB against 15, spread
       2.85 dB against 3 at ff_cold. Lc2 resonates about 32 fF, so each
       femtofarad at c4 beyond its 4 fF estimate moves that section by
       about 1 GHz.
     - medium
     - Lc2, Lout, Lc1 and the match's plates are retuned on the extracted
       stage 2.
     - sp band rows at every corner with stage 2 extracted; ``make
       crossings``
     - built: with stage 2 drawn the band moved down by about 2 GHz (c4
       7.2 fF, mid 25 fF). Lc1 (70.5 pH), Lc2 (220 pH) and Lout (197 pH)
       were retuned on the extracted arm, Le2 (41.5 pH) for the step at
       64 GHz over mismatch and Lin (108 pH) for the NF at ss_hot; the
       match's plates were kept. Peak 57.5 GHz at ss_hot and 63.5 GHz at
       ff_cold, least in-band S21 15.18 dB (ss_hot), spread 2.74 dB
       (ff_cold), S22 -10.75 dB or lower (``signoff sim signoff/varsel.toml
       sp --corner C --samples 0``, all five leaves extracted). Design
       failures, section Stage 2 drawn: the band moved down

Checked in that reading with no finding: the bleed keeps the step, K and
high-gain power (scratch runs of that reading); a standby with today's
shunts leaves the cascode bases at VCC with no current and the switch bias
untouched; a +10 dBm burst puts about 0.1 V peak on the unbiased Q1 base,
too little to rectify; noise parameters do not depend on the load, so a cut
at the interstage carries Lc1's and Q2's noise exactly when each block's
noise is taken from at least four source admittances; the pending list
agreed with the crossings record and the signoff run; the arm at ss_hot
settles in low gain about 3 ns after the MODE edge, with a dip of about
3 dB below its final gain near 2 ns, and in transmit by about 8 ns.

Gain step budget
----------------

The step was budgeted before the tanks moved, with the new drive, Lc1 at
78 pH and the earlier output (``make step-budget`` on 2026-12-24, drawn
leaves extracted, the rest schematic). The script runs the arm on a scratch
copy whose stage 2 has a 0 V sense source in each gain device's base lead.
Each corner has its nominal run and 20 bias-mismatch samples.

=======  =========  ================  ============  =============  ============  ============
Corner   Frequency  Base ratio, nom.  Base, least   S21 step, nom  Step, least   Step, most
=======  =========  ================  ============  =============  ============  ============
ss_hot   57 GHz     10.74 dB          9.90 dB       10.65 dB       10.00 dB      11.14 dB
ss_hot   60 GHz     11.26 dB          10.26 dB      10.90 dB       10.06 dB      11.41 dB
ss_hot   64 GHz     11.83 dB          10.87 dB      11.12 dB       10.37 dB      11.48 dB
ff_cold  57 GHz     8.57 dB           8.06 dB       10.70 dB       10.50 dB      11.28 dB
ff_cold  60 GHz     8.29 dB           7.48 dB       10.19 dB       9.83 dB       11.41 dB
ff_cold  64 GHz     10.17 dB          8.09 dB       11.73 dB       10.24 dB      13.25 dB
=======  =========  ================  ============  =============  ============  ============

The S21 step kept 9.83 dB or more in every sample at both corners and all
three frequencies before the tanks moved. The ratio of base currents tracks
it within 0.7 dB at ss_hot, but reads up to 2.3 dB low at ff_cold, where
Q3h's collector current is a larger multiple of its base current than
Q3l's. The same sheet for the design as it stands is in runs/step_budget.md
(``make step-budget`` on 2026-12-25). Its probes sit in stage 2's schematic, so
there stage 2 runs from the schematic without the drawing's loads, and its
S21 step at 64 GHz at ff_cold (10.33 dB nominal) is not the extracted arm's
(13.26 dB, sp bench).

Where the noise goes
--------------------

The nf bench at ss_hot (``signoff sim signoff/varsel.toml nf --corner
ss_hot``, drawn leaves extracted, the rest schematic) reads 6.20 dB
nominal and 6.38 dB in the worst of 20 samples (sample 9), against 6.23 and
6.47 dB before this work. Its five largest contributions of the noise that
the arm adds are both halves of Q2 (18.1% each) and three of Q1's quarters
(7.7% each, the fourth has the same share). Stage 2's devices are not among
them. Across 57 to 64 GHz the high-gain NF is at most 6.98 dB at ss_hot.

With all five leaves extracted and the coils retuned, the nf bench reads
6.31 dB nominal and 7.02 dB across the band (``signoff sim
signoff/varsel.toml nf --corner ss_hot --samples 0`` on 2026-12-25), and
6.61 dB in the worst of 20 samples (sample 9, the clean-clone signoff run
of 2026-12-25). The five
largest contributions are both halves of Q2 (16.9% each), Q4 (8.1%) and two
of Q1's quarters (7.3% each). Q4 enters through the larger drawn mid node
(Design failures, section NF over mismatch after the retune).

Start-up and stability of the bias
----------------------------------

The bias block has no loop of its own. IREF forces the reference device, the
mirror and the PMOS multiplier follow it, and the gain-mode pair is driven
by MODE and by a node that depends on MODE alone. No block can start in a
second state, so the bias bench starts from the operating point and shows
the MODE edge only. Every operating point at ss_hot goes through ngspice's
dynamic gmin stepping after the npn13G2 model reports a NaN from its
temperature limiting, and it completes. We checked that in the run logs,
and .nodeset on the thermal nodes did not remove it.

After the CTL edge the switch's source node returns to 0 V through about
200 ohm of rppd against the 2.5 pF of Cres, a time constant of about 0.5 ns.
In the arm bench at tt (``signoff sim signoff/varsel.toml arm --corner tt``,
schematic) the TX tone settles within 0.5 dB 2.0 ns after the CTL edge, and
the TX state is held to the same 0.5% steadiness across its window as the
receive states. The return sits across the resonated Cres branch at 60 GHz,
and the nf bench reads the same high-gain NF with it and with the first
cut's rhigh return (5.2847 dB at tt, 7.3508 dB at ss_hot, schematic).

Behavioural model
-----------------

The model is now built from blocks (README, Behavioural model): the switch,
stage 1 and stage 2 are each fitted from their own block bench and composed
only in the model. In the clean-clone signoff run the composition is within
0.12 dB of the transistor arm's high-gain S21 at 60 GHz and 0.03 dB in low
gain over the four corners. Single model-bench runs at tt and ff_cold
(``signoff sim signoff/varsel.toml model --corner tt --samples 0`` and the
same at ff_cold, core extracted, rest schematic) give band errors up to
0.31 dB, NF errors below 0.01 dB, block fit errors of 0.006 to 0.079 dB and,
at tt, knees within 0.68 dB (high gain) and 0.28 dB (low gain) of the
transistors. With stage 2 drawn, stage 1's knee matched at its own 1 dB
point put the composed high-gain P1dB 1.09 dB above the transistors' at
ss_cold; stage 1 is now matched at 0.5 dB and stage 2 at 1 dB, which gives
+0.35, +0.82, -0.12 and -0.70 dB at ss_cold, ss_hot, tt and ff_cold in
high gain and -0.19 to -0.42 dB in low gain (model bench at each corner,
all five leaves extracted; Design failures, section The composed knee with
stage 2 drawn). The rest of this section is the record of the model before
it was built from blocks.

The model bench fitted model/varsel.va to the transistor arm at each corner
and then ran the model in the same fixture (``signoff sim
signoff/varsel.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0``
on 2026-12-24, after the band redesign, core extracted, rest schematic). Its figures at every corner are
in the datasheet's Linearity section. We read them as follows.

- The 60 GHz gain errors (0.0004 to 0.0005 dB in both modes) and NF errors
  (below 0.0001 dB) are small by construction. The model is fitted to the
  same runs, so these rows guard the fit and the model's equations, not an
  independent prediction.
- The band error is the real test of the shape. From 57 to 64 GHz the model
  stays within 0.09 dB of the transistors in high gain, 0.16 dB in low gain
  and 0.05 dB in transmit, at every corner, the largest at ff_cold. The
  first model, with a flat gain, was 3.6 and 5.9 dB off (Design failures).
- The model's input P1dB is within 0.03 dB of the knee read from the
  transistor levels at every corner. At tt, make linearity compares it with
  a full transistor sweep in 1 dB steps (the linearity record in runs/).
- Beyond the knee the model follows a tanh. Up to 3 dB of compression the
  transistors stay within 0.49 dB of it in high gain (tt) and 0.41 dB in low
  gain (ff_cold). Before the band redesign the low-gain compression at
  ff_cold flattened past the knee and the gap reached 1.98 dB.
- The low-gain input P1dB, a stretch row, reads -16.76 dBm at tt, -13.23 at
  ss_hot, -15.22 at ss_cold and -19.31 at ff_cold, against -12.40, -13.54,
  -15.19 and -11.55 dBm before the band redesign. The output stage now sets
  the knee, and centring the tanks raised the low-gain S21 at the fast
  corner. Design failures gives the tries.

Circuit faults in stage 2
-------------------------

Both planted circuit faults are slips in stage 2, which is drawn, so each
patches its schematic and its drawing alike, and its [[fault]] entry
rebuilds the layout (build = "make layout") before the benches extract it.
Extraction matches the layout against the schematic first, so a patch of
the drawing alone would stop at LVS and no bench would see it; with both
patched, LVS of the faulted leaf passes and the extracted leaf carries the
slip.

The first fault (tests/faults/drive_switch_on_wrong_bias.patch) gates the
low-gain drive switch from vbh, Q3h's bias port, in place of vbl, a slip
between two neighbouring ports. In the drawing the gate strap is stacked
down onto the vbh run, which passes just under the vbl pad beside the
gate, in place of the Via1 up to vbl. The switch then conducts in high
gain and is off in low gain. On the extracted arm the step at 60 GHz reads
16.31 dB at ff_cold against 12.33 dB clean, and the gain_step row (8 to
14 dB) fails there; the step across the band reads 19.42 dB (``signoff sim
signoff/varsel.toml sp --corner ff_cold --samples 0`` on a patched copy).
With the earlier tuning of the coils, before the retune on the extracted
stage 2, the same fault read 13.57 dB at ff_cold and passed gain_step,
although the band rows caught it; the off switch's drain-to-source
coupling (5.7 fF in the extraction) passes the interstage to Q3l at
60 GHz, so how far the step moves depends on where the band sits.

The second fault, tests/faults/narrow_cascode_damping.patch, narrows the
rppd in series with Q4's base decoupling from 13.5 um to 1.35 um, a
decimal point slipped in the width, in the schematic and in the PCell
parameters that the drawing takes, so the damping is about 150 ohm in
place of 15 ohm. Before the output was matched this made Q4's collector
show negative resistance at ff_cold and K fell to -0.16. The output match's
450 ohm across Lc2 now loads that collector, and K stays at 45.8 or more
(sp bench at ff_cold on a patched copy, extracted). Q4's
base is then no longer an RF ground, and the high-gain S21 at ss_hot falls
from 17.14 to 11.13 dB on the extracted arm, so the [[fault]] entry names
hg_gain.

The fault still moves the model's figures. On the faulted copy with all
five leaves extracted (``signoff sim signoff/varsel.toml model --corner
ff_cold --samples 0``, run while each block's knee was still matched at its
own 1 dB point, before the change in Design failures, section The composed
knee with stage 2 drawn), the composed high-gain S21 at 60 GHz falls from
24.45 to 20.19 dB and the low-gain from 12.09 to 8.07 dB, the model's
high-gain input P1dB rises from -26.20 to -21.01 dBm (transistors -26.14
to -20.67 dBm), and the transistors' high-gain NF from 3.25 to 3.30 dB. The
model follows the faulted blocks, so its agreement rows do not catch the
slip: the high-gain gain error reads 0.077 dB against 0.105 dB clean. At
ss_hot the faulted model bench stops with "no 1 dB compression up to
-13 dBm" in the transistor sweep, the gain falling by at most 0.76 dB,
because the lower gain moves the knee above the sweep. The fault's entry
names hg_gain, which the short sp bench judges.

The tables below are the record from before stage 2 was drawn.

The sp figures below are from ``signoff sim signoff/varsel.toml sp model
--corner tt,ss_hot,ss_cold,ff_cold --samples 0``, run before the model was
built from blocks, the faulted set in a copy of the tree after ``git apply
tests/faults/narrow_cascode_damping.patch``.
varsel_trsw, varsel_lna1 and varsel_bias are extracted, and stage 2, the
gain-mode cell and the coils are schematic.

============  =========  =========  =============  =============
Figure        tt, clean  tt, fault  ss_hot, clean  ss_hot, fault
============  =========  =========  =============  =============
hg_gain_db    22.42      16.88      17.76          10.47
hg_s11_db     -10.90     -11.98     -11.14         -11.24
hg_k_min      70.96      21.20      97.73          57.75
lg_gain_db    11.32      7.74       6.93           2.00
lg_k_min      161.79     55.63      210.49         107.80
gain_step_db  11.10      9.14       10.83          8.47
hg_s22_db     -16.58     -6.89      -17.80         -9.45
============  =========  =========  =============  =============

The model of blocks moves with it, through stage 2's block. Both columns
below are from ``signoff sim signoff/varsel.toml model --corner ss_hot
--samples 0``, the faulted one in a copy of the tree after ``git apply
tests/faults/narrow_cascode_damping.patch``, outside CI; varsel_trsw,
varsel_lna1 and varsel_bias extracted, the rest schematic. The switch's and
stage 1's block networks do not move. Stage 2's does, and its input, the
load of stage 1's tone run, takes stage 1's fitted knee with it. The
composition follows the faulted transistors within 0.05 dB at 60 GHz, so
the agreement rows cannot catch the fault, and hg_gain is the row that
fails.

=============================================  =============  =============
Figure                                         ss_hot, clean  ss_hot, fault
=============================================  =============  =============
switch, block S21 at 60 GHz (dB)               -2.39          -2.39
stage 1, block S21 at 60 GHz (dB)              4.96           4.96
stage 2, high-gain block S21 at 60 GHz (dB)    6.99           2.32
stage 2, low-gain block S21 at 60 GHz (dB)     -5.23          -9.60
``s1_knee_hg_v`` (mV)                          75.9           264.9
``s2h_knee_v`` (mV)                            120.4          117.9
``hg_gain_db``, composed model                 17.79          10.43
``lg_gain_db``, composed model                 6.90           2.01
``hg_gain_error_db``                           0.035          0.041
``stage2_hg_fit_error_db``                     0.023          0.030
``hg_p1db_dbm``, composed model                -20.49         -16.58
``hg_p1db_transistor_dbm``                     -21.27         -15.70
``lg_p1db_dbm``, composed model                -13.40         -12.44
``hg_nf_transistor_db``                        6.20           6.56
=============================================  =============  =============

The first fault, the drive switch gated by vbh, also reaches stage 2's
block alone. The same bench at ff_cold on a patched copy leaves the switch
and stage 1 as they were and takes stage 2's low-gain block S21 at 60 GHz
from -4.63 to -11.84 dB and its high-gain S21 from 9.39 to 8.36 dB. That
run then fails: stage 2's low-gain block, its drive cut, compresses 0.10 dB
at most up to +2 dBm and expands at +6 dBm, so no knee is placed and the
bench gives no composed figure. The fault is caught by gain_step.
