* Gain-mode cell: shunts the idle stage-2 replica
.subckt varsel_gainmode mode vb3h vb3l gnd

* HIGH GAIN: MODE HIGH SHUNTS Q3L'S REPLICA
* 3.9 um sinks 0.59 mA, 1.3 times the 0.45 mA source, at 0.15 V with
* the 1.14 V of vlogic at ss_hot
xmnl vb3l mode gnd gnd sg13_lv_nmos w=3.9u l=0.13u ng=1 as=1.326p ad=1.326p ps=8.48u pd=8.48u

* LOW GAIN: Q3L'S RISEN REPLICA NODE SHUNTS Q3H'S
* vb3l stands for MODE inverted, so no level above vlogic reaches either device.
* vb3l depends on MODE alone, so the pair has no loop and no second state.
* 14.35 um sinks 1.29 mA, 1.3 times the 0.99 mA source, at 0.15 V with the
* 0.95 V that vb3l gives at ss_hot
xmnh vb3h vb3l gnd gnd sg13_lv_nmos w=14.35u l=0.13u ng=7 as=3.034p ad=3.034p ps=19.36u pd=19.36u

.ends varsel_gainmode
