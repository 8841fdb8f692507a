#!/bin/sh
# ============================================================================
# cpu_time.sh  CPU seconds of the calling ngspice run
# ============================================================================
# The rusage command of the installed ngspice prints elapsed time and no
# CPU time. Called by a deck's shell command, this walks up from the shell
# to the ngspice process and prints its user and system time from /proc.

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
sed 's/^.*) //' /proc/"$pid"/stat | awk -v ticks="$ticks" '{ printf "\ncpu_s = %.2f\n", ($12 + $13) / ticks }'
