# training trace: gnuplot -e "data='...'; out='...'; label='...'" scripts/plot_training.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label
set xlabel "strobe delay code (coarse x 8 + fine)"
set ylabel "VREF code"
set xrange [-2:130]
set yrange [-2:66]
set grid
set key outside bottom center horizontal
set cbrange [0:*]
set cblabel "word clock"
set palette defined (0 "#9ecae1", 1 "#08306b")
plot data index 0 using 3:2:1 with points pt 7 ps 0.5 lc palette title "search points", \
     data index 1 using 3:2 with points pt 6 ps 2.5 lw 2 lc rgb "#c0392b" title "trained point"
