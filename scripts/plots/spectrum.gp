# Model output spectrum at typical

load dir."/labels.gp"
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output dir."/spectrum.png"
set label 1 "make plots, ".run at screen 0.01, screen 0.03 left font ",8" textcolor "gray40"

set title sprintf("Output spectrum at tt, 4096 samples at 25 MS/s (model bench)\n%s\n%s", spectrum_netlist, spectrum_note)
set xlabel "Frequency (MHz)"
set ylabel "Level (dBFS, 0 dBFS = 64 codes peak to peak)"
set grid
set key off
set xrange [0:12.5]
set yrange [-110:5]

plot dir."/spectrum.dat" using 1:2 with lines
