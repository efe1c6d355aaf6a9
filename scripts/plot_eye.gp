# read eye plot: gnuplot -e "data='...'; out='...'; label='...'" scripts/plot_eye.gp
# with decisions=1 the second data set marks each slicer's decision instants
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label
set xlabel "time (ps)"
set ylabel "outp - outn (mV)"
set grid
set key off
if (exists("decisions")) {
    plot data index 0 using 1:2 with lines lc rgb "#1f4e9c" lw 0.6, \
         data index 1 using 1:2 with points pt 7 ps 0.5 lc rgb "#c0392b"
} else {
    plot data index 0 using 1:2 with lines lc rgb "#1f4e9c" lw 0.6
}
