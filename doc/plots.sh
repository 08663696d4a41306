#!/usr/bin/env bash
# usage: bash doc/plots.sh [SPEC_FOLDER [WAVEFORM [CURRENT_LOG]]]
# draws doc/count_vs_temperature.png, doc/conversion.png, doc/trimmed_error.png and
# doc/trimmed_error_avg.png from the spec folder of a signoff run (build/signoff/tsen/spec), and
# doc/supply_current.png from the log of make current-discharge when one is given; needs gnuplot
set -euo pipefail
runs=${1:-build/signoff/tsen/spec}
cd "$(dirname "$0")/.."

for corner in tt slow_cold fast_hot; do
    for file in tempsweep/$corner/counts.txt model/$corner/trimmed_errors.txt model/$corner/trimmed_errors_avg.txt; do
        [ -f "$runs/$file" ] || { echo "plots: no $runs/$file" >&2; exit 1; }
    done
done
wave=${2:-$runs/convert/tt_temp_27/waveform.txt}
[ -f "$wave" ] || { echo "plots: no $wave" >&2; exit 1; }
currents=${3:-}
[ -z "$currents" ] || [ -f "$currents" ] || { echo "plots: no $currents" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 720,440 font "sans,10" noenhanced
set grid
set key top left

set output "doc/count_vs_temperature.png"
set xlabel "temperature (C)"
set ylabel "count"
set y2label "reading - temperature, tt (C)"
set y2tics
set ytics nomirror
u(n) = (n - 256.0) / 128.0
c0 = $(awk '$1 == "c0" {print $2}' data/cubic.txt)
c1 = $(awk '$1 == "c1" {print $2}' data/cubic.txt)
c2 = $(awk '$1 == "c2" {print $2}' data/cubic.txt)
c3 = $(awk '$1 == "c3" {print $2}' data/cubic.txt)
reading(n) = c0 + u(n) * (c1 + u(n) * (c2 + u(n) * c3))
plot "$runs/tempsweep/tt/counts.txt" using 1:2 with linespoints title "tt", \
     "$runs/tempsweep/slow_cold/counts.txt" using 1:2 with linespoints title "slow_cold", \
     "$runs/tempsweep/fast_hot/counts.txt" using 1:2 with linespoints title "fast_hot", \
     "$runs/tempsweep/tt/counts.txt" using 1:(reading(\$2) - \$1) axes x1y2 with lines dashtype 2 title "cubic residue, tt"

set output "doc/conversion.png"
unset y2label
unset y2tics
set ytics mirror
set xlabel "time (us)"
set ylabel "v (V)"
set key top right
plot "$wave" using (\$1 * 1e6):2 with lines title "vc", \
     "$wave" using (\$1 * 1e6):(\$3 * 0.5) with lines title "comp / 2"

set output "doc/trimmed_error.png"
set xlabel "temperature (C)"
set ylabel "reading - temperature after trim (C)"
set key top right
set yrange [-3.2:3.2]
set arrow from -25, 3 to 115, 3 nohead dashtype 2
set arrow from -25, -3 to 115, -3 nohead dashtype 2
plot "$runs/model/tt/trimmed_errors.txt" using (\$1 - 1):(reading(\$3) - \$1) with points pointtype 7 pointsize 0.6 title "tt", \
     "$runs/model/slow_cold/trimmed_errors.txt" using 1:(reading(\$3) - \$1) with points pointtype 5 pointsize 0.6 title "slow_cold", \
     "$runs/model/fast_hot/trimmed_errors.txt" using (\$1 + 1):(reading(\$3) - \$1) with points pointtype 9 pointsize 0.6 title "fast_hot"

set output "doc/trimmed_error_avg.png"
unset arrow
set key top left
set ylabel "reading of K = 16 - temperature after trim and offset (C)"
set yrange [-1.0:1.0]
set arrow from -25, 0.5 to 115, 0.5 nohead dashtype 2
set arrow from -25, -0.5 to 115, -0.5 nohead dashtype 2
plot "$runs/model/tt/trimmed_errors_avg.txt" using (\$1 - 1):4 with points pointtype 7 pointsize 0.6 title "tt", \
     "$runs/model/slow_cold/trimmed_errors_avg.txt" using 1:4 with points pointtype 5 pointsize 0.6 title "slow_cold", \
     "$runs/model/fast_hot/trimmed_errors_avg.txt" using (\$1 + 1):4 with points pointtype 9 pointsize 0.6 title "fast_hot"
PLOT
echo "wrote doc/count_vs_temperature.png, doc/conversion.png, doc/trimmed_error.png and doc/trimmed_error_avg.png"

[ -n "$currents" ] || exit 0

# supply current by state, in the order of a conversion
states="idle reset precharge predischarge charge discharge"
bars=$(mktemp)
trap 'rm -f "$bars"' EXIT
for state in $states; do
    value=$(awk -v key="idd_${state}_ua" '$1 == key && $2 == "=" {print $3}' "$currents")
    [ -n "$value" ] || { echo "plots: no idd_${state}_ua in $currents" >&2; exit 1; }
    echo "${state^^} $value" >> "$bars"
done

gnuplot <<PLOT
set terminal pngcairo size 720,440 font "sans,10" noenhanced
set grid
set output "doc/supply_current.png"
set xlabel "state"
set ylabel "supply current, tt (uA)"
set yrange [0:*]
set style fill solid 0.5
set boxwidth 0.6
unset key
plot "$bars" using 0:2:xtic(1) with boxes, "" using 0:2:(sprintf("%.1f", \$2)) with labels offset 0,1
PLOT
echo "wrote doc/supply_current.png"
