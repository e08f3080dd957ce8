# ------------------------------------------------------------------
# plot_style.gp   terminal and styles of the datasheet plots
# ------------------------------------------------------------------
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output
set datafile columnheaders

set border lc rgb "#606060"
set grid lc rgb "#dedede" lt 1
set tics nomirror out
set key box opaque Left reverse samplen 3 spacing 1.1
set bmargin 5

set style line 1 lc rgb "#1f5ab4" lw 2
set style line 2 lc rgb "#e67814" lw 2 dt (10, 6)
set style line 3 lc rgb "#1e8c3c" lw 2
set style line 4 lc rgb "#c81e28" lw 2 dt (10, 6)
set style line 5 lc rgb "#783ca0" lw 2
set style line 6 lc rgb "#e67814" pt 7 ps 1.2
set style line 7 lc rgb "#1e8c3c" pt 7 ps 1.2

# generator and run, in the bottom right corner
set label 99 sprintf("%s, %s", generator, run) at screen 0.99, screen 0.025 right font ",7" tc rgb "#606060"
