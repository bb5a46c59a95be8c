* 6 dB T attenuator at 290 K in place of the arm
ra ant mid 16.61394246
rm mid 0 66.93104065
rb mid rfout 16.61394246
.temp 16.85
