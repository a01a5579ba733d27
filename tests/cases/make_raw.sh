#!/usr/bin/env bash
# writes the raw_*.raw and ascii_*.raw files in this folder from the decks of the same names
set -euo pipefail
cases="$(cd "$(dirname "$0")" && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

echo "set num_threads=1" > "$work/.spiceinit"
for deck in "$cases"/raw_*.sp "$cases"/ascii_*.sp; do
    # the generator case holds the kit models, so make_generator_raw.py writes it
    [ "$(basename "$deck")" = raw_generator.sp ] && continue
    name="$(basename "$deck" .sp)"
    cp "$deck" "$work/"
    rm -f "$work/$name.raw"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    if grep -qiE "error|warning" "$work/$name.log"; then
        cat "$work/$name.log"
        exit 1
    fi
    cp "$work/$name.raw" "$cases/$name.raw"
    echo "generated $name.raw"
done
