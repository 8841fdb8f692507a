#!/bin/sh
# ============================================================================
# cpu_time.sh  CPU seconds of the calling ngspice run
# ============================================================================
# The rusage command of the installed ngspice prints elapsed time and no
# CPU time. Called by a deck's shell command, this walks up from the shell
# to the ngspice process and prints its user and system time from /proc.
# A part of a run is timed by 'mark FILE' before it and 'NAME FILE' after
# it, which prints NAME as the seconds since the mark.

case $# in
    0) ;;
    2)
        if [ "$1" != mark ] && ! echo "$1" | grep -Eq '^[a-z][a-z0-9_]*$'; then
            echo "error: $1 is not a figure name" >&2
            exit 1
        fi
        ;;
    *)
        echo "usage: cpu_time.sh [mark FILE | NAME FILE]" >&2
        exit 1
        ;;
esac

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm 2>/dev/null)" != ngspice ]; do
    pid=$(awk '/^PPid:/ { print $2 }' /proc/"$pid"/status 2>/dev/null)
    [ -n "$pid" ] || pid=0
done
if [ "$pid" -le 1 ]; then
    echo "error: no ngspice process above $$" >&2
    exit 1
fi

# The line opens with a newline because ngspice may have left a progress
# line unfinished in the same log. ngspice must run line-buffered
# (stdbuf -oL, as signoff runs it), or this line can land inside a figure
# line that ngspice still holds in its buffer.
ticks=$(getconf CLK_TCK)
used=$(sed 's/^.*) //' /proc/"$pid"/stat | awk '{ printf "%d\n", $12 + $13 }')
name=cpu_s
if [ $# -eq 2 ]; then
    if [ "$1" = mark ]; then
        echo "$used" > "$2"
        exit
    fi
    since=$(cat "$2" 2>/dev/null)
    if ! echo "$since" | grep -Eq '^[0-9]+$' || [ "$since" -gt "$used" ]; then
        echo "error: $2 holds no mark of this run" >&2
        exit 1
    fi
    name=$1
    used=$((used - since))
fi
awk -v name="$name" -v used="$used" -v ticks="$ticks" 'BEGIN { printf "\n%s = %.2f\n", name, used / ticks }'
