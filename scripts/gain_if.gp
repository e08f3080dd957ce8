# ------------------------------------------------------------------
# gain_if.gp   conversion gain against IF frequency
# ------------------------------------------------------------------
generator = "scripts/gain_if.gp"
load "scripts/plot_style.gp"

set title "Conversion gain against IF frequency, typical, both bands" font ",13"
set xlabel "IF frequency (MHz), RF above the LO, 10 mV at the 50 ohm source"
set ylabel "Conversion gain (dB)"
set logscale x
set xtics (0.5, 1, 2, 5, 10)
set mxtics 10
set autoscale xfix
set format y "%.1f"
set yrange [13:19.6]
set key bottom left

plot model_gain using "if_mhz":"gain_db" with lines ls 1 title "433.92 MHz, model", \
     gain using (column("fif") / 1e6):"conv_gain_db" with points ls 6 title "433.92 MHz, transistors (worse of I and Q)", \
     model_gain868 using "if_mhz":"gain_db" with lines ls 3 title "868.3 MHz, model", \
     gain868 using (column("fif") / 1e6):"conv_gain_db" with points ls 7 title "868.3 MHz, transistors (worse of I and Q)"
