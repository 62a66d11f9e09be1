#!/usr/bin/env bash
# Machine set-up for the build and tests

set -euo pipefail

# install the system tools the build calls
missing=()
for tool in make rsync; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]} from Debian"
    apt-get update -q
    apt-get install -y -q "${missing[@]}"
fi
for tool in ngspice xschem iverilog magic netgen klayout yosys openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; the chip machine image provides it" >&2; exit 1; }
done

# install the Python packages the scripts import
echo "setup: checking Python packages"
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# give xschem the folder it needs in HOME
mkdir -p "${HOME:?HOME must be set}/.xschem"
echo "setup: done"
