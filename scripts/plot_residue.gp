# Residue transfer of one gain-2 cycle of the model, residue = slope * v - d * vref + offset
# gnuplot -c scripts/plot_residue.gp PNG SLOPE OFFSET THRESHOLD_HI THRESHOLD_LO

set terminal pngcairo size 640,400 font ",10"
set output ARG1
slope = real(ARG2)
offset = real(ARG3)
high = real(ARG4)
low = real(ARG5)
vref = 0.4
digit(v) = v > high ? 1 : (v < low ? -1 : 0)
residue(v) = slope * v - digit(v) * vref + offset

# the ideal cycle decides at +/-Vref/4
ideal_digit(v) = v > vref / 4 ? 1 : (v < -vref / 4 ? -1 : 0)

set grid
set samples 2001
set xrange [-0.4:0.4]
set yrange [-0.45:0.45]
set xlabel "cycle input (V differential)"
set ylabel "residue (V differential)"
set key top left
plot residue(x) with lines lw 2 title sprintf("model at typical, slope %.5f", slope), \
     2 * x - ideal_digit(x) * vref with lines dt 2 title "ideal"
