10 dB T attenuator between two 50 ohm ports, S-parameters

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* PAD
Ra in mid 25.9746927
Rm mid 0 35.1364184
Rb mid out 25.9746927

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
sp lin 110 1e9 110e9
wrdata measure_pad_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
