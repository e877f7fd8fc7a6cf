# Sink current against sink voltage for the three styles at tt and at ss_cold_low,
# from the variants bench's sweeps. Called by make variants with runs (the bench's
# run folders, one a corner) and out (the PNG).

set terminal pngcairo size 960,420 font "sans,10"
set output out
set multiplot layout 1,2
set xlabel "sink voltage (V)"
set ylabel "sink current (uA)"
set grid
set key bottom right
set xrange [0:*]
set yrange [0:*]

do for [corner in "tt ss_cold_low"] {
    low = runs."/".corner."/sink_low.dat"
    high = runs."/".corner."/sink_high.dat"
    set title corner noenhanced
    plot low using 1:($2*1e6) with lines linewidth 2 linecolor 1 title "stacked cascode", \
         high using 1:($2*1e6) with lines linewidth 2 linecolor 1 notitle, \
         low using 3:($4*1e6) with lines linewidth 2 linecolor 2 title "source-follower level shift", \
         high using 3:($4*1e6) with lines linewidth 2 linecolor 2 notitle, \
         low using 5:($6*1e6) with lines linewidth 2 linecolor 3 title "high-swing generator", \
         high using 5:($6*1e6) with lines linewidth 2 linecolor 3 notitle
}
unset multiplot
