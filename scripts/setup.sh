#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

echo "setup: Debian packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make >/dev/null

echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore "numpy>=1.24" "pytest>=7"

echo "setup: tools on the machine"
for tool in ngspice signoff python3; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is missing" >&2; exit 1; }
done
echo "setup: done"
