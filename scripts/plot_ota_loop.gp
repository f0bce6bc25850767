# OTA loop gain and phase at typical, both feedback configurations
# gnuplot -c scripts/plot_ota_loop.gp DATA PNG, DATA from ota_ac's wrdata

set terminal pngcairo size 640,400 font ",10"
set output ARG2
set multiplot layout 2,1
set logscale x
set format x "10^{%L}"
set grid
set lmargin 10
set key top right

set ylabel "loop gain (dB)"
unset xlabel
plot ARG1 using 1:2 with lines lw 2 title "gain-2 cycle, beta 0.45", \
     ARG1 using 5:6 with lines lw 2 title "cycle 1, beta 0.9"

set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
plot ARG1 using 3:4 with lines lw 2 title "gain-2 cycle", \
     ARG1 using 7:8 with lines lw 2 title "cycle 1"
unset multiplot
