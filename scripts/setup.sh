#!/usr/bin/env bash
# installs the Debian packages the flow calls; the EDA tools and the kit come with the machine
set -euo pipefail

packages=(tcl tcllib make coreutils)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${missing[@]}"
fi

for tool in ngspice iverilog vvp yosys signoff tclsh magic netgen klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
