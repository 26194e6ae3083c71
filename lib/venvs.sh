#!/usr/bin/env bash
# Python venvs for extraction and for CACE
#
# Usage: lib/venvs.sh [kpex] [cace]
# Run from the repository root or anywhere inside it. CI runs this as root with
# an empty HOME, so pyenv is found through PYENV_ROOT, `pyenv root` or the
# usual root install, never through ~.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
python_version=3.12
kpex_venv="$root/build/venv/kpex"
cace_venv="$root/build/venv/cace"
cace_version=2.13.0

say() { printf 'venvs: %s\n' "$*"; }
fail() { printf 'venvs: error: %s\n' "$*" >&2; exit 1; }

# Find pyenv's Python 3.12
find_python312() {
    local candidates=() base version
    [[ -n "${PYENV_ROOT:-}" ]] && candidates+=("$PYENV_ROOT")
    if command -v pyenv >/dev/null 2>&1; then
        base=$(pyenv root 2>/dev/null || true)
        [[ -n "$base" ]] && candidates+=("$base")
    fi
    candidates+=(/root/.pyenv /usr/local/pyenv /opt/pyenv)
    for base in "${candidates[@]}"; do
        [[ -d "$base/versions" ]] || continue
        for version in $(ls -1 "$base/versions" | grep -E "^${python_version//./\\.}(\.[0-9]+)?$" | sort -t. -k3,3n -r); do
            if [[ -x "$base/versions/$version/bin/python" ]]; then
                echo "$base/versions/$version/bin/python"
                return 0
            fi
        done
    done
    return 1
}

# Check an existing kpex venv
kpex_works() {
    [[ -x "$kpex_venv/bin/python" && -x "$kpex_venv/bin/kpex" ]] || return 1
    "$kpex_venv/bin/python" -c 'import sys, klayout.db, klayout_pex; sys.exit(sys.version_info[:2] != (3, 12))' \
        >/dev/null 2>&1 || return 1
    "$kpex_venv/bin/kpex" --help >/dev/null 2>&1
}

install_kpex() {
    local python start
    if kpex_works; then
        say "kpex venv ready in build/venv/kpex ($("$kpex_venv/bin/kpex" --version 2>/dev/null | head -1 || echo present))"
        return 0
    fi
    start=$(date +%s)
    python=$(find_python312) || fail "no pyenv Python $python_version found (PYENV_ROOT, pyenv root, /root/.pyenv)"
    say "making build/venv/kpex from $python"
    rm -rf "$kpex_venv"
    mkdir -p "$(dirname "$kpex_venv")"
    "$python" -m venv "$kpex_venv"

    # Install with uv, from the machine or bootstrapped into the venv, else pip
    local uv
    uv=$(command -v uv || true)
    if [[ -z "$uv" ]]; then
        say "bootstrapping uv into the venv"
        if "$kpex_venv/bin/python" -m pip install --quiet --disable-pip-version-check uv; then
            uv="$kpex_venv/bin/uv"
        fi
    fi
    if [[ -n "$uv" ]]; then
        say "installing klayout-pex with uv"
        UV_CACHE_DIR="$root/build/venv/uv-cache" "$uv" pip install --quiet --python "$kpex_venv/bin/python" klayout-pex
    else
        say "installing klayout-pex with pip"
        "$kpex_venv/bin/python" -m pip install --quiet --disable-pip-version-check klayout-pex
    fi

    kpex_works || fail "klayout-pex installed but kpex does not start"
    say "kpex venv ready after $(( $(date +%s) - start )) s"
}

# Check an existing cace venv
cace_works() {
    [[ -x "$cace_venv/bin/cace" ]] || return 1
    [[ "$("$cace_venv/bin/cace" --version 2>/dev/null | tail -1)" == *"$cace_version"* ]]
}

# CACE from PyPI on the Debian Python, which has tkinter from python3-tk
install_cace() {
    local start
    if cace_works; then
        say "cace venv ready in build/venv/cace (cace $cace_version)"
        return 0
    fi
    start=$(date +%s)
    say "making build/venv/cace from /usr/bin/python3"
    rm -rf "$cace_venv"
    mkdir -p "$(dirname "$cace_venv")"
    /usr/bin/python3 -m venv "$cace_venv"
    "$cace_venv/bin/python" -m pip install --quiet --disable-pip-version-check "cace==$cace_version"
    cace_works || fail "cace $cace_version installed but does not start (is python3-tk installed?)"
    say "cace venv ready after $(( $(date +%s) - start )) s"
}

targets=("$@")
[[ ${#targets[@]} -eq 0 ]] && targets=(kpex cace)
for target in "${targets[@]}"; do
    case "$target" in
        kpex) install_kpex ;;
        cace) install_cace ;;
        *) fail "unknown venv '$target' (known: kpex, cace)" ;;
    esac
done
