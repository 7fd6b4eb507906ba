#!/usr/bin/env bash
# Installs what the make targets need on a fresh machine, and nothing that is there already.
set -euo pipefail

packages=()
command -v tclsh >/dev/null || packages+=(tcl)
command -v python3 >/dev/null || packages+=(python3 python3-pip)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

# PYTHON PACKAGES FOR THE PLOTS
python3 -c 'import numpy, matplotlib' 2>/dev/null || python3 -m pip install --quiet numpy matplotlib

for tool in ngspice xschem signoff; do
    command -v "$tool" >/dev/null || { echo "$tool not found: it comes with the machine image"; exit 1; }
done
