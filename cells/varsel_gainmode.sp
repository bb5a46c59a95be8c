* Gain-mode cell: shunts the idle stage-2 replica
.subckt varsel_gainmode mode vb3h vb3l gnd

* HIGH GAIN: MODE HIGH SHUNTS Q3L'S REPLICA
xmnl vb3l mode gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* LOW GAIN: Q3L'S RISEN REPLICA NODE SHUNTS Q3H'S
* vb3l stands for MODE inverted, so no level above 1.1 V reaches either device.
* vb3l depends on MODE alone, so the pair has no loop and no second state.
xmnh vb3h vb3l gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* WIRE LOAD
cwmode mode gnd 3f
.ends varsel_gainmode
