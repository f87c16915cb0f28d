#!/usr/bin/env bash
# ==============================================================================
# setup.sh  Installs and checks what the flow uses
# ==============================================================================
set -euo pipefail

# Debian packages
packages=(tcl tcllib make rsync)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${missing[@]}"
fi

# Tools of the machine image
for tool in magic xschem ngspice klayout signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT is not set}"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 kit under $PDK_ROOT" >&2; exit 1; }

# xschem needs its user folder, also under an empty HOME
mkdir -p "${HOME:?setup: HOME is not set}/.xschem"
