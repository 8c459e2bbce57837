#!/bin/sh
if [ "$1" = "-v" ]; then exec "$REAL_NGSPICE" -v; fi
sleep 600 &
echo $$ $! > ngspice.pids.partial && mv ngspice.pids.partial ngspice.pids
wait
