#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh    packages and Python environment of figmar
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# system packages
if [ "$(id -u)" = 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq make patch >/dev/null
else
    for tool in make patch; do
        command -v "$tool" >/dev/null || { echo "setup: $tool is missing and only root can install it"; exit 1; }
    done
fi

# machine tools that no registry serves
for tool in ngspice signoff python3 magic iverilog vvp yosys openroad; do
    command -v "$tool" >/dev/null || { echo "setup: missing tool: $tool"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: missing kit: ihp-sg13g2"; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: missing OpenROAD flow scripts: FLOW_HOME"; exit 1; }

# Python environment for the tests, from the Makefile's own rule
make --no-print-directory build/venv/bin/pytest
build/venv/bin/python -c "import numpy, pytest"
echo "setup: build/venv holds pytest and numpy"
