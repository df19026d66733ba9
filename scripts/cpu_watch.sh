#!/usr/bin/env bash
# Sample the CPU time of the processes that run in a folder
# Prints 'pid folder ticks' for each process whose working folder lies under the given one,
# every few seconds until killed. A process's last few seconds before it ends are not seen.
set -u

folder=$(realpath -m "${1:?usage: cpu_watch.sh FOLDER [SECONDS]}")
interval=${2:-2}

while :; do
    for stat in /proc/[0-9]*/stat; do
        pid=${stat#/proc/}
        pid=${pid%/stat}
        cwd=$(readlink "/proc/$pid/cwd" 2>/dev/null) || continue
        case "$cwd" in "$folder"/*) ;; *) continue ;; esac
        # utime and stime are fields 14 and 15, counted after the command name in parentheses
        ticks=$(sed -E 's/^.*\) //' "$stat" 2>/dev/null | awk '{print $12 + $13}') || continue
        [ -n "$ticks" ] && echo "$pid $cwd $ticks"
    done
    sleep "$interval"
done
