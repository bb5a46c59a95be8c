* Gain-mode cell: shunts the idle stage-2 replica
.subckt varsel_gainmode mode vb3h vb3l gnd

* HIGH GAIN: MODE HIGH TURNS OFF Q3L
xmnl vb3l mode gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* LOW GAIN: MODE LOW TURNS OFF Q3H
* the well sits on the replica node so no terminal pair sees more than 1.26 V
xmph gnd mode vb3h vb3h sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* WIRE LOAD
cwmode mode gnd 3f
.ends varsel_gainmode
