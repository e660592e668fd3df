Matched 6 dB pad for the noise figure
* A matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290 K.
* The source and load forms are those of the noise bench.

.temp 27

* 100 ohm differential source, noiseless
Vemf emf 0 dc 0 ac 1
Esplitp ep 0 emf 0 0.5
Esplitn en 0 emf 0 -0.5
Rsp ep inp 50 noisy=0
Rsn en inn 50 noisy=0

* balanced T pad, 6.000 dB for 100 ohm
Rap inp mp 16.6139
Ran inn mn 16.6139
Rshunt mp mn 133.8621
Rbp mp outp 16.6139
Rbn mn outn 16.6139

* noiseless load
Rload outp outn 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vemf lin 5 2.0e9 2.2e9
setplot noise1
wrdata noise.dat onoise_spectrum
ac lin 5 2.0e9 2.2e9
let gain = v(outp) - v(outn)
wrdata noise_ac.dat gain
.endc
.end
