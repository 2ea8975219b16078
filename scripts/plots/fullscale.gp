# Full scale against corner

load dir."/labels.gp"
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output dir."/fullscale.png"
set label 1 "make plots, ".run at screen 0.01, screen 0.03 left font ",8" textcolor "gray40"

# Take the limits from the data, where plot_data copied them from the limits file
stats dir."/fullscale.dat" using 4 name "low" nooutput
stats dir."/fullscale.dat" using 5 name "high" nooutput
stats dir."/fullscale.dat" using 3 name "fs" nooutput

set title sprintf("Full scale times 1.8 V/VDD against corner (fullscale bench)\n%s", fullscale_netlist)
set ylabel "Full scale (mVpp)"
set xlabel "Corner"
set grid ytics
set xrange [-0.5:2.5]
set yrange [(fs_min < low_min ? fs_min : low_min) - 20:(fs_max > high_max ? fs_max : high_max) + 20]
set arrow from graph 0, first low_min to graph 1, first low_min nohead dashtype 2 linecolor "red" linewidth 1.5
set arrow from graph 0, first high_max to graph 1, first high_max nohead dashtype 2 linecolor "red" linewidth 1.5
set label 2 sprintf("min %g mVpp", low_min) at graph 0.02, first low_min offset 0,0.7 textcolor "red"
set label 3 sprintf("max %g mVpp", high_max) at graph 0.02, first high_max offset 0,-0.9 textcolor "red"

plot dir."/fullscale.dat" using 1:3:xtic(2) with points pointtype 7 pointsize 1.5 notitle, \
    "" using 1:3:(sprintf("%.1f", $3)) with labels offset 0,1.2 notitle
