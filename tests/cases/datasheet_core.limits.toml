kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.9
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 2.1
temp = -20

[[spec]]
name = "tx_isolation"
figure = "iso.isolation_db"
min = 15
cell = "varsel_trsw"
unit = "dB"
about = "Transmit-state isolation at 60 GHz, drawn switch"
