#!/bin/sh
# CPU minutes of the ngspice run that calls this, printed into the bench's log
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(ps -o comm= -p "$pid")" != ngspice ]; do
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
if [ "$pid" -le 1 ]; then
    echo "cpu_minutes.sh: no ngspice process above this shell" >&2
    exit 1
fi
ps -o times= -p "$pid" | awk '{ printf "cpu_minutes = %.2f\n", $1 / 60 }'
