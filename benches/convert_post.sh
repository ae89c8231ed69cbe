#!/bin/sh
# ==============================================================================
# convert_post.sh   INL at 0.65 V from the convert bench's codes
# ==============================================================================
set -eu

codes="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/codes.txt"
if [ ! -s "$codes" ]; then
    echo "convert_post: no codes in $codes" >&2
    exit 1
fi
exec vvp -n build/lacramp_inl.vvp "+codes=$codes"
