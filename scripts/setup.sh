#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Debian packages
echo "setup: Debian packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make g++ >/dev/null

# Python packages
echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore "numpy>=1.24" "pytest>=7" "matplotlib>=3.5"

# Logic simulators, from Debian where the machine lacks them
for package in verilator iverilog yosys; do
    command -v "$package" >/dev/null || apt-get install -y -qq "$package" >/dev/null
done

# Simulators and the sign-off command
echo "setup: tools on the machine"
for tool in ngspice signoff python3 verilator iverilog vvp yosys g++ klayout magic netgen openroad; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is missing" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: the stock flow is missing" >&2; exit 1; }
echo "setup: done"
