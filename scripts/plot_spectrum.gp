# Spectrum of the model's tone near fs/10 at typical, from make model_record
# gnuplot -c scripts/plot_spectrum.gp FOLDER PNG

figures = ARG1."/typical_tone_figures.txt"
figure(name) = system(sprintf("awk '$1 == \"%s\" {print $3}' %s", name, figures))
if (figure("sndr_db") eq "") exit error "no sndr_db in ".figures

set terminal png size 640,400 font "sans,9"
set output ARG2
set grid
set xrange [0:50]
set yrange [-140:5]
set xlabel "frequency (kHz), fs = 100 kS/s"
set ylabel "power (dBc)"
set title sprintf("Model at typical, 4096 conversions: SNDR %s dB, SFDR %s dB, ENOB %s bits", \
    figure("sndr_db"), figure("sfdr_db"), figure("enob_bits"))
plot ARG1."/typical_tone/tone_spectrum.txt" using ($2*100):3 with lines lc rgb "#1f4e9c" notitle
