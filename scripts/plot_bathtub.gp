# bathtub from the model's margin scan:
# gnuplot -e "data='...'; out='...'; label='...'; trained=PS; sigma=PS; rl=PS; rr=PS; fl=PS; fr=PS; bits=N" \
#   scripts/plot_bathtub.gp
set terminal pngcairo size 640,420 font ",10" noenhanced
set output out
set title label
set xlabel "sampling instant from the trained code's decision (ps)"
set ylabel "bit error ratio"
set logscale y
set format y "1e%T"
set yrange [1e-14:1]
set xrange [-400:400]
set grid
set key bottom right

# dual-Dirac: transition density one half, each edge spread by the stated jitter and noise
# erfc underflows past about 26 sigma, where the curve is far below the plot anyway
q(z) = z > 20 ? 1e-90 : 0.5 * erfc(z / sqrt(2))
tub(x, left, right) = 0.5 * (q((x - left) / sigma) + q((right - x) / sigma))
half = bits / 2.0

set arrow from graph 0, first 1e-12 to graph 1, first 1e-12 nohead lc rgb "#7f7f7f" dt 3
set label "1e-12" at graph 0.02, first 3e-12 tc rgb "#7f7f7f"
set samples 800
plot data using ($2 - trained):($5 > 0 ? $5 / half : 1/0) with points pt 7 ps 0.6 lc rgb "#1f4e9c" \
       title "rising slicer, scan", \
     data using ($2 - trained):($6 > 0 ? $6 / half : 1/0) with points pt 5 ps 0.6 lc rgb "#c0392b" \
       title "falling slicer, scan", \
     tub(x, rl, rr) with lines lc rgb "#1f4e9c" title "rising, dual-Dirac", \
     tub(x, fl, fr) with lines lc rgb "#c0392b" dt 2 title "falling, dual-Dirac"
