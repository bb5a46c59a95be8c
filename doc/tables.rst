Sizing tables
=============

The shunt switch and the LNA transistors are sized from device tables that
``make tables`` (``python -m varsel.tables``) builds from ngspice runs of the
PDK models. Every number in this note comes from those schematic-level table
benches at the model corners tt, ss_hot and ff_cold, with the corner settings
of the signoff configuration. No layout parasitic, estimate or mismatch is
included, and ss_cold was not run. The CSV files are written to
``build/tables/`` and the plots to ``doc/plots/``. The whole run takes about
10 s on two workers.

Switch device
-------------

The bench is a single sg13_lv_nmos with L = 0.13 um and ng = 7, at finger
widths of 1, 2 and 3 um, with junction areas from the PDK formula. Drain and
source sit at 0 V DC and the body is grounded. The gate is fed through an
ideal 100 kohm resistor, so it floats at RF like the bootstrapped gate of the
switch. We take Ron as the real part of the drain impedance at 60 GHz with the
source grounded, and Coff as the imaginary part of the drain admittance at
Vgs = 0 divided by omega. Ron*Coff uses Ron at the vlogic level of the corner.

The planned finger (w = 14u, ng = 7) gives:

========  ======  ============  ============  =============  =============  ==============
Corner    Vgs     Ron*W         Coff          Ron*Coff       Ron, 225 um    Coff, 225 um
========  ======  ============  ============  =============  =============  ==============
tt        1.20 V  0.648 ohm mm  0.490 fF/um   0.317 ps       2.88 ohm       110 fF
ss_hot    1.14 V  0.812 ohm mm  0.512 fF/um   0.416 ps       3.61 ohm       115 fF
ff_cold   1.26 V  0.562 ohm mm  0.474 fF/um   0.266 ps       2.50 ohm       107 fF
========  ======  ============  ============  =============  =============  ==============

.. image:: plots/nmos_ron_coff.png

- At 1.14 V the typical corner gives 0.697 ohm mm, or 3.10 ohm at 225 um.
- Ron*Coff falls below 0.6 ps above 0.85 V at tt and above 0.93 V at ss_hot,
  so the logic level has about 0.2 V of margin at the slow corner.
- Narrow fingers cost a little. At ss_hot a 1 um finger gives 0.449 ps and a
  3 um finger 0.401 ps.
- Coff is the device alone. The budget of 145 fF at 225 um also holds the
  finger-overlap Cds of the estimates, about 30 fF above the intrinsic value.
  With 145 fF the ss_hot product is 0.52 ps.
- Below about 0.7 V the real part of the drain impedance is set by Coff and
  its loss, not by the channel, so the plot starts at 0.7 V.

The device is the schematic model with rfmode = 0. The PDK's RF variant
refers to an NQS PSP model that is not loaded, and ngspice prints a model
warning for it on every instance. The warning is harmless because that
variant is never selected.

gm/ID at Vds = 0.6 V against ID/W is kept for completeness. Its weak-inversion
plateau is 27.7 /V at tt, 25.8 /V at ss_hot and 30.9 /V at ff_cold.

.. image:: plots/nmos_gmid.png

LNA transistor
--------------

The bench is an npn13G2 with Nx = 1, 2, 5 and 10 at Vce = 1.0 V, with the
emitter and substrate grounded. Nx above 10 is outside the model's range, so
larger devices are repeated instances. The base is held by a DC voltage behind
an ideal 1 mH choke. A DC sweep of Vbe gives the voltage for each collector
current from 0.02 to 4 mA per Nx unit, and every operating point lands within
0.1% of its target. Self-heating stays on. It raises the junction by 2.8 to
3.6 K at 0.25 mA per unit and by 32 to 40 K at 2.8 mA per unit.

fT comes from h21 with the collector at AC ground, from 1 to 40 GHz. We fit
1/abs(h21)^2 = 1/beta0^2 + (f/fT)^2 over the points where abs(h21) is at least
2. The 20 GHz spot value 20 GHz * abs(h21) agrees within 2% above 0.1 mA per
unit and within 8% below it.

ngspice has no noise-parameter analysis, so we run .noise at 60 GHz with
twelve source impedances. Each source is a noiseless resistor with ideal
series L and C, spread around the expected optimum. The noise factor is
F = 1 + vn^2 / (4 k T0 Rs) with T0 = 290 K, where vn is the input-referred
noise, and a linear least-squares fit of F = Fmin + (Rn/Gs) abs(Ys - Yopt)^2
gives the parameters. Because .noise is linear the fit residual stays near
1e-8 of F. At 0.25 mA per unit every device is simulated once more with its
source at the fitted Zopt, and that run must return NFmin within 0.01 dB.

============  ================  ============  ================  ===========
Corner        Ic/unit, peak fT  Peak fT       Ic/unit, NFmin    Least NFmin
============  ================  ============  ================  ===========
tt            2.5 mA            349 GHz       0.29 to 0.31 mA   1.59 dB
ss_hot        2.3 to 2.4 mA     262 GHz       0.28 to 0.31 mA   2.43 dB
ff_cold       2.5 to 2.6 mA     467 GHz       0.28 to 0.30 mA   0.99 dB
============  ================  ============  ================  ===========

At 0.25 mA per unit and 60 GHz:

========  ====  =======  =======  ========  ========  ========  =======
Corner    Nx    Ic       NFmin    Ropt      Xopt      Rn        fT
========  ====  =======  =======  ========  ========  ========  =======
tt        5     1.25 mA  1.60 dB  85.9 ohm  109 ohm   46.4 ohm  179 GHz
tt        10    2.50 mA  1.60 dB  43.5 ohm  55.4 ohm  23.5 ohm  180 GHz
ss_hot    5     1.25 mA  2.44 dB  80.2 ohm  97.3 ohm  67.0 ohm  134 GHz
ss_hot    10    2.50 mA  2.44 dB  40.6 ohm  49.2 ohm  34.0 ohm  135 GHz
========  ====  =======  =======  ========  ========  ========  =======

.. image:: plots/npn_ft.png

.. image:: plots/npn_nfmin.png

- 0.25 mA per unit lies within 0.01 dB of the least NFmin at every corner and
  at about a tenth of the peak-fT density.
- Ropt scales as 1/Nx within 5% at 0.25 mA per unit and within 7% over the
  sweep, and NFmin at a given current per unit hardly depends on Nx. Q1, Nx about 20 at 5 mA, is two Nx = 10 instances, which
  gives Zopt = 21.8 + j27.7 ohm and Rn = 11.8 ohm at tt, and
  Zopt = 20.3 + j24.6 ohm and Rn = 17.0 ohm at ss_hot.
- Against the 11 ohm source level of the input network, with the reactance
  tuned out, that device loses about 0.3 dB to noise mismatch at both corners
  (1.89 dB at tt, 2.75 dB at ss_hot).
