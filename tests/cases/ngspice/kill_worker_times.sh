#!/bin/sh
if [ "$1" = "-v" ]; then exec "$REAL_NGSPICE" -v; fi
count=0
if [ -f "$KILLED" ]; then count=$(wc -l < "$KILLED"); fi
if [ "$count" -lt "$KILLS" ]; then
    echo $PPID >> "$KILLED"
    kill -KILL $PPID
    exit 0
fi
exec "$REAL_NGSPICE" "$@"
