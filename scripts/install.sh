#!/usr/bin/env bash
# Install what delta-zeros builds and tests with
set -euo pipefail

PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Install Debian packages that are missing
packages=(tcl tcllib make rsync patch git)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install: apt packages ${missing[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# Install the Python module that the checks import
if ! "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null; then
  echo "install: klayout for $PYTHON_EXE"
  "$PYTHON_EXE" -m pip install -q klayout
fi

# Stop on a tool that no registry serves
for tool in magic klayout xschem ngspice netgen signoff; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on this machine and no registry serves it"; exit 1; }
done
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "install: there is no ihp-sg13g2 kit under $PDK_ROOT"; exit 1; }

# Give xschem the folder that it needs under HOME
mkdir -p "$HOME/.xschem"
echo "install: done"
