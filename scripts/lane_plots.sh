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

# margin scan around the trained code
code=$(( $(figure coarse "$run/model/model_result.txt") * 8 + $(figure fine "$run/model/model_result.txt") ))
trained=$(awk -v code="$code" '$1 == code { print $2 }' "$run/model/margin_scan.txt")
[ -n "$trained" ] || { echo "lane_plots: code $code is not in the margin scan" >&2; exit 1; }
bits=$(awk '!/^#/ { print $4; exit }' "$run/model/margin_scan.txt")
gnuplot -e "data='$run/model/margin_scan.txt'; out='doc/plots/margin_scan_$corner.png'; trained=$trained; \
  label='margin scan on the model, $corner, lane 7, $bits bits a code, 3 ps rms jitter, 2 mV rms noise'" \
  scripts/plot_margin.gp
