* model_tia: TIA transimpedance, open-loop gain and output compression
* ------------------------------------------------------------------
* model_tia.spice   TIA transimpedance, gain and compression
* ------------------------------------------------------------------
* Run by meas/model.tcl, which puts the corner's header and netlist and
* the project root in place of the @ marks, and rload, the mixer's
* baseband source resistance at each input, from the core run.
.include @HEADER@
.include @NETLIST@

.param rload=@RLOAD@ fif=2e6 span=1.2m
.csparam fif={fif} span={span} rload={rload}

* ------------------------------------------------------------------
* TIA biased as in the loop bench, with the pin loads
* ------------------------------------------------------------------
vsupply vdd  0 {vdd}
vref    ref  0 0.7
ven     en   0 {vdd}
vhold   hold 0 0
rvcm    ref vcm 200
ibias   vdd ibias 10u
xtia inp inn outp outn vcm ibias en hold vdd 0 tia
cload_p outp 0 1.02p
cload_n outn 0 1.02p

* mixer's baseband source resistance at each input
rload_p inp ref {rload}
rload_n inn ref {rload}

* differential current, drive times 1 A/V: into inp and out of inn, each
* half of it
vdrive drive 0 dc 0 ac 1
gdrive_p 0 inp drive 0 0.5
gdrive_n inn 0 drive 0 0.5

.control
save v(inp) v(inn) v(outp) v(outn) v(drive)
set wr_vecnames
set wr_singlescale

* each sweep starts from the operating point, where it converges easily
let step = span / 30
dc vdrive 0 $&span $&step
let current = v(drive)
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata model_tia_up.txt current input output common
let step = -span / 30
dc vdrive 0 -$&span $&step
let current = v(drive)
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata model_tia_down.txt current input output common
* a few points, as the records take at least two rows; the first is read
let fif2 = 2 * fif
ac lin 3 $&fif $&fif2
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
wrdata model_tia_ac.txt input output
echo "if_frequency $&fif" > model_tia_stimulus.txt
echo "load_resistance $&rload" >> model_tia_stimulus.txt
.endc
.end
