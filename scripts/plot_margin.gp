# model margin scan: gnuplot -e "data='...'; out='...'; label='...'; trained=PS" scripts/plot_margin.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label
set xlabel "strobe pad to decision (ps)"
set ylabel "bit error ratio"
set yrange [0:0.6]
set grid
set key top right
set arrow from trained, graph 0 to trained, graph 1 nohead lc rgb "#c0392b" dt 2
plot data using 2:($3/$4) with linespoints pt 7 ps 0.4 lc rgb "#1f4e9c" title "delay codes, swap 0", \
     NaN with lines lc rgb "#c0392b" dt 2 title "trained code"
