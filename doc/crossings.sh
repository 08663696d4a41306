#!/usr/bin/env bash
# runs each block's shortest bench at the crossed corners, writes doc/crossings.rst, and fails
# on any run that fails or row that misses, once every result is printed
set -uo pipefail
cd "$(dirname "$0")/.."

config=tests/cases/crossings.toml
benches=(startup loop supply rescorner tempsweep convert)
folder=build/crossings

# only the corners that the file adds to the ones it includes
mapfile -t corners < <(awk '/^\[\[corner\]\]/ { wanted = 1; next }
    wanted && /^name *=/ { gsub(/^name *= *"|" *$/, ""); print; wanted = 0 }' "$config")
if [ ${#corners[@]} -eq 0 ]; then
    echo "crossings: no corner in $config" >&2
    exit 1
fi

rm -rf "$folder"
mkdir -p "$folder"
failed=()
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        run="$bench.$corner"
        echo "== signoff sim $config $bench --corner $corner"
        signoff sim "$config" "$bench" --corner "$corner" -j 3 --out "$folder/$run" 2>&1 | tee "$folder/$run.log"
        [ "${PIPESTATUS[0]}" -eq 0 ] || failed+=("$run")
    done
done

echo
echo "== crossed corners"
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        table="$folder/$bench.$corner/spec/table.md"
        echo "$bench at $corner:"
        if [ -f "$table" ]; then
            tail -n +3 "$table"
        else
            echo "no table; see $folder/$bench.$corner.log"
        fi
    done
done

tclsh doc/crossings.tcl "$folder" "${benches[*]}" "${corners[*]}" > "$folder/crossings.rst" \
    && mv "$folder/crossings.rst" doc/crossings.rst || failed+=("doc/crossings.rst")

if [ ${#failed[@]} -gt 0 ]; then
    echo "crossings: failed or missed: ${failed[*]}"
    exit 1
fi
echo "crossings: every row met at every crossed corner"
