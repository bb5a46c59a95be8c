* VARSEL receive arm

* COILS, Q = 15 AT 60 GHZ, OUTSIDE THE CORE
* Lc1 and the two output sections are stagger-tuned, so the high-gain peak
* lies from 57.5 GHz at ss_hot to 63.5 GHz at ff_cold and the gain is flat
* within 3 dB across 57 to 64 GHz at every corner. Tuned on the extracted
* stage 2, whose c4 carries about 7 fF against the 4 fF once estimated:
* Lc1 77 to 70.5 pH, Lc2 222.6 to 220 pH and Lout 185 to 197 pH. Le2 39.7
* to 41.5 pH holds the step at 64 GHz under 14 dB over mismatch at ff_cold,
* and Lin 114 to 108 pH takes 0.1 dB off the NF at ss_hot.
.param varsel_lsh=58p varsel_lin=108p varsel_le1=28p varsel_lc1=70.5p varsel_le2=41.5p varsel_lc2=220p varsel_lout=197p

.subckt varsel ant rfout ctl mode iref vcc gnd

* T/R SWITCH AND ITS RETURN
xsw ant swout ctl src ret1 ret2 ret3 ret4 gnd varsel_trsw
xswest ant src ret1 ret2 ret3 ret4 gnd varsel_est_switch

* SHUNT RESONATOR AT THE SWITCH NODE
xlsh ant nsh varsel_coil l={varsel_lsh}
xcsh nsh gnd cap_cmim w=26u l=26u

* INPUT COIL
xlin swout in1 varsel_coil l={varsel_lin}

* STAGE 1
xlna1 in1 e1 c2 vb1 vcas1 dec1 gnd varsel_lna1
xle1 e1 gnd varsel_coil l={varsel_le1}
xlc1 vc1 c2 varsel_coil l={varsel_lc1}
xdec1 dec1 gnd varsel_est_cas1

* STAGE 2
xlna2 c2 e2 c4 rfout tap vc2 vb3h vb3l vcas2 dec2 gnd varsel_lna2
xle2 e2 gnd varsel_coil l={varsel_le2}
xlc2 vc2 c4 varsel_coil l={varsel_lc2}
xlout tap gnd varsel_coil l={varsel_lout}
xdec2 dec2 gnd varsel_est_cas2

* BIAS AND GAIN MODE
xbias iref vcc vb1 vb3h vb3l vcas1 vcas2 gnd varsel_bias
xgm mode vb3h vb3l gnd varsel_gainmode

* SUPPLY DECOUPLING
* Each stage's coil has its own decoupled node behind rppd, because a shared
* node let the stage-2 current feed back into stage 1 (K below 0 near 45 GHz).
* Every node has four 40 um plates, as the estimates plan them.
xcv0a vcc decv0 cap_cmim w=40u l=40u
xcv0b vcc decv0 cap_cmim w=40u l=40u
xcv0c vcc decv0 cap_cmim w=40u l=40u
xcv0d vcc decv0 cap_cmim w=40u l=40u
xdecv0 decv0 gnd varsel_est_vcc
xrv1 vcc vc1 gnd rppd w=20u l=0.5u
xcv1a vc1 decv1 cap_cmim w=40u l=40u
xcv1b vc1 decv1 cap_cmim w=40u l=40u
xcv1c vc1 decv1 cap_cmim w=40u l=40u
xcv1d vc1 decv1 cap_cmim w=40u l=40u
xdecv1 decv1 gnd varsel_est_vcc
* 7 ohm to stage 2, because the larger Lc2 of the output match drops more
* DC in its model and took Q4 under 0.8 V in low gain at ss_hot
xrv2 vcc vc2 gnd rppd w=28.6u l=0.5u
xcv2a vc2 decv2 cap_cmim w=40u l=40u
xcv2b vc2 decv2 cap_cmim w=40u l=40u
xcv2c vc2 decv2 cap_cmim w=40u l=40u
xcv2d vc2 decv2 cap_cmim w=40u l=40u
xdecv2 decv2 gnd varsel_est_vcc
.ends varsel
