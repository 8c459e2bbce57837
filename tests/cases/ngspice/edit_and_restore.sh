#!/bin/sh
if [ "$1" = "-v" ]; then exec "$REAL_NGSPICE" -v; fi
cp -p "$EDITED_INPUT" "$EDITED_INPUT.kept"
sed s/1k/3k/ "$EDITED_INPUT.kept" > "$EDITED_INPUT"
"$REAL_NGSPICE" "$@"
status=$?
cat "$EDITED_INPUT.kept" > "$EDITED_INPUT"
touch -r "$EDITED_INPUT.kept" "$EDITED_INPUT"
rm "$EDITED_INPUT.kept"
exit $status
