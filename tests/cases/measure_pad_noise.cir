10 dB T attenuator, input-referred noise from a noiseless 50 ohm source

V1 src 0 dc 0 ac 1
Rs src in 50 noisy=0
Rl out 0 50 noisy=0

* PAD
Ra in mid 25.9746927
Rm mid 0 35.1364184
Rb mid out 25.9746927

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* sqrnoise makes the spectra V^2/Hz rather than V/sqrt(Hz)
set sqrnoise
noise v(out) V1 lin 3 1e9 60e9
setplot noise1
wrdata measure_pad_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
