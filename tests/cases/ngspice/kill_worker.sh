#!/bin/sh
if [ "$1" = "-v" ]; then exec "$REAL_NGSPICE" -v; fi
echo $$ > ngspice.pid.partial && mv ngspice.pid.partial ngspice.pid
kill -KILL $PPID
sleep 600
