# DNL and INL at typical

load dir."/labels.gp"
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output dir."/linearity.png"
set label 1 "make plots, ".run at screen 0.01, screen 0.03 left font ",8" textcolor "gray40"

set multiplot layout 2,1 title sprintf("DNL and INL at tt (linearity bench, nominal run)\n%s\n%s", linearity_netlist, linearity_note)
set grid
set xrange [0:64]
set xtics 8
set key off

set ylabel "DNL (LSB)"
plot dir."/linearity.dat" index 0 using 1:2 with impulses linewidth 2

set xlabel "Code"
set ylabel "INL (LSB)"
plot dir."/linearity.dat" index 1 using 1:2 with linespoints pointtype 7 pointsize 0.4

unset multiplot
