#!/usr/bin/env bash
set -euo pipefail

# FIT ACROSS THE BAND
# Each frequency gets a folder of its own, because noiseparams.sh writes fixed file names.
for freq in 5.1e9 5.15e9 5.2e9 5.25e9 5.3e9; do
    folder="$SIGNOFF_DIR/$freq"
    label="${freq%e9}"
    mkdir -p "$folder"
    SIGNOFF_DIR="$folder" bash benches/noiseparams.sh "$freq" > "$folder/figures.txt"
    sed -n "s/^\(fmin_db\|nf50_db\) = /\1_${label/./p}ghz = /p" "$folder/figures.txt"
done
