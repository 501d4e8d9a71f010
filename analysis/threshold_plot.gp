# Receiver thresholds over VDD

# Called by analysis/threshold_study.tcl with folder and output set.
set terminal svg size 900,560 font "sans,13" background rgb "white"
set output output
set title "Receiver trips over VDD at tt, 25 C"
set xlabel "VDD (V)"
set ylabel "input trip VI (V)"
set y2label "node-A trip VA (V)"
set xrange [1.9:5.6]
set yrange [0.80:0.95]
set y2range [0:5]
set ytics nomirror
set y2tics
set key outside right center box
set grid

plot folder."/hand.dat" using 1:5 with lines lw 2 lc rgb "#1f77b4" title "VI rising, EKV", \
     folder."/hand.dat" using 1:6 with lines lw 2 lc rgb "#d62728" title "VI falling, EKV", \
     folder."/hand.dat" using 1:3 with lines lw 1 dt 2 lc rgb "#1f77b4" title "VI rising, square law", \
     folder."/hand.dat" using 1:4 with lines lw 1 dt 2 lc rgb "#d62728" title "VI falling, square law", \
     folder."/sweep.dat" using 1:2 with points pt 7 ps 0.8 lc rgb "#1f77b4" title "VI rising, DC sweep", \
     folder."/sweep.dat" using 1:3 with points pt 7 ps 0.8 lc rgb "#d62728" title "VI falling, DC sweep", \
     folder."/trip.dat" using 1:2 with points pt 6 ps 2 lc rgb "#1f77b4" title "VI rising, trip bench", \
     folder."/trip.dat" using 1:3 with points pt 6 ps 2 lc rgb "#d62728" title "VI falling, trip bench", \
     folder."/hand.dat" using 1:2 axes x1y2 with lines lw 2 lc rgb "#2ca02c" title "VA, hand", \
     folder."/sweep.dat" using 1:4 axes x1y2 with points pt 5 ps 0.8 lc rgb "#2ca02c" title "VA, DC sweep"
