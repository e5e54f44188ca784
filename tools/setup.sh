#!/usr/bin/env bash
# Installs what the build and tests use and checks the tools that come with the machine.
set -euo pipefail

packages=()
command -v make >/dev/null || packages+=(make)
command -v tclsh >/dev/null || packages+=(tcl)
echo 'package require json' | tclsh >/dev/null 2>&1 || packages+=(tcllib)
command -v rsync >/dev/null || packages+=(rsync)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${packages[@]}"
fi

missing=0
for tool in ngspice xschem yosys iverilog vvp signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed; it comes with the machine image and can't be installed here"
        missing=1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: no ihp-sg13g2 kit under ${PDK_ROOT:-/opt/pdk}"
    missing=1
fi
exit $missing
