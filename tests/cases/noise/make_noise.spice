* make_noise: generates the noise test records with known answers
* ------------------------------------------------------------------
* make_noise.spice   known-answer records for meas/noise.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_noise.spice" in this folder. The circuit
* noise is that of 217.3 kohm at 27 C, 60.0 nV/rtHz, and the
* transimpedance is 2200 ohm. With Rs = 50 ohm and Ron = 40 ohm the
* conversion gain is 11.00 (20.83 dB), the source noise of 4 Rs through
* both inputs adds 15.47 nV/rtHz at 290 K for 61.96 nV/rtHz in all, and
* the DSB noise figure is 12.97 dB.
.temp 27
vin in 0 dc 0 ac 1
rin in 0 1k
rn  hot 0 217.3k
e1  out 0 hot 0 1

* transimpedance as an AC voltage
vtia tia 0 dc 0 ac 2200
rt tia 0 1k

.control
set wr_vecnames
set wr_singlescale
noise v(out) vin dec 20 1e6 4e6
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 20 1e6 4e6
let out = v(tia)
wrdata noise_tia.txt out
echo "if_frequency 2e6" > stimulus.txt
echo "source_ohm 50" >> stimulus.txt
echo "switch_ohm 40" >> stimulus.txt
echo "window 0.25" >> stimulus.txt
.endc
.end
