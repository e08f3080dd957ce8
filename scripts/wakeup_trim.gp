# ------------------------------------------------------------------
# wakeup_trim.gp   wake-up and offset trim waveforms
# ------------------------------------------------------------------
generator = "scripts/wakeup_trim.gp"
load "scripts/plot_style.gp"

microseconds = '(column("time") * 1e6)'

set multiplot layout 2, 1 title "Wake-up and offset trim, typical, mismatch sample 1" font ",13" \
    margins 0.12, 0.97, 0.17, 0.9 spacing 0, 0.04
set autoscale xfix

# outputs
set format x ""
set ylabel "Differential output (mV)"
set key bottom left
plot trim using @microseconds:(column("out_i") * 1e3) with lines ls 1 title "I, transistors, extracted core", \
     trim using @microseconds:(column("out_q") * 1e3) with lines ls 2 title "Q, transistors, extracted core"

# pins
set format x "%g"
set xlabel "Time (us)"
set ylabel "Pin (V)"
set yrange [-0.2:3.2]
set ytics 1
set key top right
plot trim using @microseconds:"pd" with lines ls 3 title "pd", \
     trim using @microseconds:"hold" with lines ls 4 title "hold", \
     trim using @microseconds:"ready" with lines ls 5 title "ready"

unset multiplot
