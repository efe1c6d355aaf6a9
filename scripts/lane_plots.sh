#!/bin/sh
# lane_plots.sh RUN CORNER: read eye, training trace and margin scan from one lane bench run
set -eu
run=$1
corner=$2
log=$run/command.log
for file in "$log" "$run/read.txt" "$run/model/training_trace.txt" "$run/model/margin_scan.txt" \
            "$run/model/model_result.txt"; do
    [ -s "$file" ] || { echo "lane_plots: $file is missing" >&2; exit 1; }
done
figure() {
    value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
    [ -n "$value" ] || { echo "lane_plots: no $1 in $2" >&2; exit 1; }
    echo "$value"
}
mkdir -p build/plots

# eye with each slicer's decisions
rising=$(figure decision_delay_rising_ps "$log")
falling=$(figure decision_delay_falling_ps "$log")
build/bin/eye_dump "$run/read.txt" 14 "$rising" "$falling" > "build/plots/eye_$corner.txt"
gnuplot -e "data='build/plots/eye_$corner.txt'; out='doc/plots/read_eye_$corner.png'; decisions=1; \
  label='read eye at the data slicer input, $corner, schematic, trained codes (dots: decisions)'" scripts/plot_eye.gp

# search points of the training
gnuplot -e "data='$run/model/training_trace.txt'; out='doc/plots/training_$corner.png'; \
  label='eye search of the logic on the model, $corner, 16 lanes'" scripts/plot_training.gp

# bathtub around the trained code, from the margin scan and the edges of its quiet twin
scan="$run/model/margin_scan.txt"
header() {
    value=$(awk -v key="$1" '/^#/ { for (i = 2; i < NF; ++i) if ($i == key) { print $(i + 1); exit } }' "$scan")
    [ -n "$value" ] || { echo "lane_plots: no $1 in $scan" >&2; exit 1; }
    echo "$value"
}
edges=$(awk '/^# quiet edges/ { print $(NF - 4), $(NF - 3), $(NF - 1), $NF; exit }' "$scan")
set -- $edges
[ $# -eq 4 ] || { echo "lane_plots: no quiet edges in $scan" >&2; exit 1; }
bits=$(awk '!/^#/ { print $4; exit }' "$scan")
jitter=$(header jitter_ps)
noise=$(header noise_mv)
gnuplot -e "data='$scan'; out='doc/plots/bathtub_$corner.png'; trained=$(header trained_ps); \
  sigma=$(header sigma_ps); rl=$1; rr=$2; fl=$3; fr=$4; bits=$bits; \
  label='bathtub on the model, $corner, lane 7, $bits bits a code, $jitter ps rms jitter, $noise mV rms noise'" \
  scripts/plot_bathtub.gp
