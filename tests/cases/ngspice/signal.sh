#!/bin/sh
if [ "$1" = "-v" ]; then exec "$REAL_NGSPICE" -v; fi
name=$(sed -n '1s/^signal //p' deck.sp)
kill -"$name" $$
