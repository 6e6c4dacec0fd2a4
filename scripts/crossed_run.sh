#!/usr/bin/env bash
# Run one crossed-corner bench
set -u
label=$1 bench=$2 corner=$3
shift 3
out=build/crossed/$label-$corner
mkdir -p build/crossed

# take one of three simulation slots
slot=""
while [ -z "$slot" ]; do
    for number in 0 1 2; do
        exec 9>"build/crossed/.slot$number"
        if flock -n 9; then slot=$number; break; fi
        exec 9>&-
    done
    [ -n "$slot" ] || sleep 5
done

# run the bench and keep its status and time
at=()
for setting in "$@"; do at+=(--at "$setting"); done
rm -rf "$out" "$out.status"
echo "crossed: $label at $corner starts in slot $slot"
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- circuits benches || commit="$commit+changes"
start=$(date +%s)
signoff sim signoff/crossed/crossed.toml "$bench" --corner "$corner" "${at[@]}" --out "$out" > "$out.out" 2>&1
status=$?
echo "$status $(( $(date +%s) - start )) $commit" > "$out.status"
echo "crossed: $label at $corner ends with status $status after $(( $(date +%s) - start )) s"
