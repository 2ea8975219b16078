# VTC transfer at three corners

load dir."/labels.gp"
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output dir."/vtc.png"
set label 1 "make plots, ".run at screen 0.01, screen 0.03 left font ",8" textcolor "gray40"

set title sprintf("VTC delay against input at tt, ss_cold and ff_hot (vtc bench)\n%s", vtc_netlist)
set xlabel "Differential input (mV)"
set ylabel "START-to-STOP delay (ps)"
set grid
set key top left
set xrange [-170:170]

plot dir."/vtc.dat" using 1:3 with linespoints pointtype 7 pointsize 0.6 title "ss_cold", \
    "" using 1:2 with linespoints pointtype 7 pointsize 0.6 title "tt", \
    "" using 1:4 with linespoints pointtype 7 pointsize 0.6 title "ff_hot"
