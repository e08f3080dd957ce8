* make_noise: generates the noise test records with known answers
* ------------------------------------------------------------------
* make_noise.spice   known-answer records for meas/noise.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_noise.spice" in this folder. The output
* noise is that of 217.3 kohm at 27 C, 60.0 nV/rtHz; the transimpedance
* is 2200 ohm and the held-on pair 40 ohm. With a1 = sqrt(2)/pi and a
* 50 ohm source, the conversion gain is 11.00 and the DSB noise figure
* 12.77 dB.
.temp 27
vin in 0 dc 0 ac 1
rin in 0 1k
rn  hot 0 217.3k
e1  out 0 hot 0 1

* transimpedance and pair drop as AC voltages
vtia tia 0 dc 0 ac 2200
vpair pair 0 dc 0 ac 40
rt tia 0 1k
rp pair 0 1k

.control
set wr_vecnames
set wr_singlescale
noise v(out) vin dec 20 1e6 4e6
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 20 1e6 4e6
let out = v(tia)
wrdata noise_tia.txt out
let out = v(tia)
let pair = v(pair)
wrdata noise_pair.txt out pair
echo "if_frequency 2e6" > stimulus.txt
.endc
.end
