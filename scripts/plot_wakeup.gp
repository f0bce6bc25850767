# Wake-up at typical: PD, READY, DONE and the OTA outputs
# gnuplot -c scripts/plot_wakeup.gp DATA PNG, DATA from wakeup's wrdata

set terminal pngcairo size 640,400 font ",10"
set output ARG2
set multiplot layout 2,1
set grid
set lmargin 10
set xrange [2:38]
set key outside right

set ylabel "V"
unset xlabel
set format x ""
plot ARG1 using ($1*1e6):($2+3) with lines lw 2 title "PD", \
     ARG1 using ($3*1e6):($4+1.5) with lines lw 2 title "READY", \
     ARG1 using ($5*1e6):6 with lines lw 2 title "DONE"

set ylabel "V"
set xlabel "time (us)"
set format x "%g"
plot ARG1 using ($7*1e6):8 with lines title "OTA outp", \
     ARG1 using ($9*1e6):10 with lines title "OTA outn"
unset multiplot
