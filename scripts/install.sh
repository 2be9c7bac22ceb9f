#!/usr/bin/env bash
# Installs what the project uses and is missing. The EDA tools (magic,
# netgen, ngspice, klayout, signoff) and the SKY130 kit under PDK_ROOT come
# with the machine; they are checked, not installed.
set -euo pipefail

missing=()
for pair in tclsh:tcl make:make patch:patch git:git python3:python3 grep:grep gnuplot:gnuplot-nox; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || missing+=("${pair##*:}")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "install: apt-get install ${missing[*]}"
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -q
    $sudo apt-get install -y -q "${missing[@]}"
fi
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || {
    echo "install: tclsh has no tcltest; apt-get install tcl"
    exit 1
}

status=0
for tool in magic netgen ngspice klayout xschem signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "install: $tool is missing; it is not in Debian's packages and comes with the machine"
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "install: the SKY130 kit is missing (PDK_ROOT=${PDK_ROOT:-unset})"
    status=1
fi
# xschem and netgen runs want a ~/.xschem folder where HOME is empty
mkdir -p "$HOME/.xschem"

# CACE, pinned, in the project's own environment
cace_version=2.13.0
venv=build/venv
if [ "$("$venv/bin/cace" --version 2>/dev/null)" != "cace $cace_version" ]; then
    echo "install: CACE $cace_version into $venv"
    python3 -m venv "$venv" || { echo "install: python3 -m venv failed"; exit 1; }
    "$venv/bin/pip" install --quiet --no-cache-dir "cace==$cace_version" || { echo "install: pip could not install cace==$cace_version"; exit 1; }
    [ "$("$venv/bin/cace" --version 2>/dev/null)" = "cace $cace_version" ] || { echo "install: cace --version does not say $cace_version"; exit 1; }
fi
exit $status
