# DNL and INL of the model, ideal and typical, from the sine histograms of make model_record
# gnuplot -c scripts/plot_linearity.gp FOLDER PNG

set terminal png size 640,400 font "sans,9"
set output ARG2
set multiplot layout 2,1 margins 0.1,0.97,0.12,0.93 spacing 0,0.06
set grid
set xrange [0:1023]
set key top right horizontal opaque

set title "Model DNL and INL, sine histogram of 262144 conversions"
set ylabel "DNL (LSB)"
set format x ""
plot ARG1."/typical_linearity.txt" using 1:3 with lines lc rgb "#1f4e9c" title "typical", \
     ARG1."/ideal_linearity.txt" using 1:3 with lines lc rgb "#909090" title "ideal"

unset title
set ylabel "INL (LSB)"
set xlabel "code"
set format x "%g"
plot ARG1."/typical_linearity.txt" using 1:4 with lines lc rgb "#1f4e9c" title "typical", \
     ARG1."/ideal_linearity.txt" using 1:4 with lines lc rgb "#909090" title "ideal"
unset multiplot
