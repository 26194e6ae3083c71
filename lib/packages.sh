#!/usr/bin/env bash
# Debian packages of the flow
set -euo pipefail

# python3-tk and python3-venv for CACE, which imports tkinter through matplotlib
packages=(tcl tcllib make rsync python3 python3-tk python3-venv)

# Install only what is missing, so that a machine that has them needs no root
missing=()
for package in "${packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        missing+=("$package")
    fi
done
if [[ ${#missing[@]} -eq 0 ]]; then
    echo "packages: ${packages[*]} installed"
    exit 0
fi
if [[ $(id -u) -ne 0 ]]; then
    echo "packages: ${missing[*]} missing; install them as root (apt-get install ${missing[*]})" >&2
    exit 1
fi
echo "packages: installing ${missing[*]}"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq "${missing[@]}" >/dev/null
echo "packages: ${packages[*]} installed"
