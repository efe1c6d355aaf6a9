# channel loss plot: gnuplot -e "data='...'; out='...'" scripts/plot_channel.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title "DQ trace alone, |S21| in 50 ohm (benches/culvo_channel.sp)"
set xlabel "frequency (GHz)"
set ylabel "loss (dB)"
set grid
set xrange [0:10]
set key off
set arrow from 1,graph 0 to 1,graph 1 nohead dt 2
plot data skip 1 using ($1/1e9):(-20*log10(sqrt($2**2+$3**2))) with lines lw 2
