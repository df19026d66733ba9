#!/usr/bin/env bash
# Print the wall and CPU minutes of each bench run under a signoff output folder
# Wall time runs from the bench's command file to its log; CPU time is the sum over the
# processes that scripts/cpu_watch.sh saw working in the run's folder.
set -uo pipefail

folder=${1:?usage: bench_times.sh build/signoff/NAME [SAMPLES]}
samples=${2:-}
folder=$(realpath -m "$folder")
ticks_per_second=$(getconf CLK_TCK)

# sum the last sample of each process by run folder
declare -A cpu
if [ -n "$samples" ] && [ -s "$samples" ]; then
    while read -r run ticks; do
        cpu[$run]=$ticks
    done < <(awk '{last[$1 " " $2] = $3} END {for (key in last) {split(key, part, " "); sum[part[2]] += last[key]} for (run in sum) print run, sum[run]}' "$samples")
else
    echo "bench times: no CPU samples for $folder, so CPU minutes are not shown"
fi

echo "bench wall and CPU minutes under $folder:"
total_wall=0
total_ticks=0
while read -r command; do
    log=${command%.cmd}
    [ -f "$log" ] || continue
    run=$(dirname "$log")
    seconds=$(( $(stat -c %Y "$log") - $(stat -c %Y "$command") ))
    ticks=${cpu[$run]:-0}
    total_wall=$(( total_wall + seconds ))
    total_ticks=$(( total_ticks + ticks ))
    awk -v wall="$seconds" -v ticks="$ticks" -v rate="$ticks_per_second" -v run="${log#"$folder"/}" \
        'BEGIN {printf "  %7.2f wall  %7.2f CPU  %s\n", wall / 60, ticks / rate / 60, run}'
done < <(find "$folder" -name '*.log.cmd' | sort)
awk -v wall="$total_wall" -v ticks="$total_ticks" -v rate="$ticks_per_second" \
    'BEGIN {printf "  %7.2f wall  %7.2f CPU  sum over the runs above\n", wall / 60, ticks / rate / 60}'
