# ------------------------------------------------------------------
# compression.gp   output against input level
# ------------------------------------------------------------------
generator = "scripts/compression.gp"
load "scripts/plot_style.gp"

set title "Output against input level, typical, IF 2 MHz" font ",13"
set xlabel "Available power at the 50 ohm source (dBm)"
set ylabel "Output tone (dBV, differential peak)"
set xrange [-45:0]
set key bottom right

dbv(millivolt) = 20 * log10(millivolt / 1e3)

plot model_level using "power_dbm":(dbv(column("output_mv"))) with lines ls 1 title "model", \
     model_level using "power_dbm":(dbv(column("linear_mv"))) with lines ls 2 title "model, small-signal gain", \
     compression using "power_dbm":(dbv(column("aoc_mv")) + column("typical")) with points ls 7 title "transistors, extracted core, worse of I and Q"
