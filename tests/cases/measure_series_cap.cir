Series capacitor of -j100 ohm at 1 GHz between two 50 ohm ports

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
C1 in out 1.5915494309p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
sp lin 3 0.5e9 1.5e9
let s21_db = db(S_2_1)
wrdata measure_series_cap.txt S_1_1 s21_db S_2_1
.endc
.end
