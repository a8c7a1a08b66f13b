#!/bin/sh
# Crossings stand-in
echo "crossings stub: $*"
if [ "$1" = "$CROSSINGS_MISS" ]; then
    exit 1
fi
