#!/usr/bin/env bash
# Machine set-up for the build and tests

set -euo pipefail
cd "$(dirname "$0")/.."

# install the Debian packages the build calls
packages=()
command -v make >/dev/null || packages+=(make)
command -v rsync >/dev/null || packages+=(rsync)
command -v patch >/dev/null || packages+=(patch)
command -v python3 >/dev/null || packages+=(python3)
if ! python3 -c 'import ensurepip, venv' 2>/dev/null; then
    packages+=(python3-venv)
fi
if [ ${#packages[@]} -gt 0 ]; then
    echo "setup: installing ${packages[*]} from Debian"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${packages[@]}"
fi

# check the EDA tools and the PDK, which come with the chip machine image
for tool in ngspice xschem iverilog magic netgen klayout yosys openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; the chip machine image provides it" >&2; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: PDK_ROOT (${PDK_ROOT:-unset}) holds no sky130A PDK; set it to the folder that holds sky130A" >&2
    exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "setup: FLOW_HOME (${FLOW_HOME:-unset}) holds no OpenROAD flow scripts" >&2
    exit 1
fi

# install the pinned Python packages in the project's own environment
# Debian's python3 refuses pip installs as externally managed, so the scripts run from build/venv.
if [ ! -x build/venv/bin/python3 ]; then
    echo "setup: making build/venv"
    python3 -m venv build/venv
fi
echo "setup: checking Python packages"
build/venv/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# give xschem the folder it needs in HOME
mkdir -p "${HOME:?HOME must be set}/.xschem"
echo "setup: done"
