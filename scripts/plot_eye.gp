# read eye plot: gnuplot -e "data='...'; out='...'; label='...'" scripts/plot_eye.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label
set xlabel "time (ps)"
set ylabel "outp - outn (mV)"
set grid
set key off
plot data using 1:2 with lines lc rgb "#1f4e9c" lw 0.6
