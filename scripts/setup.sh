#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools, and checks that those are there.
set -euo pipefail

if [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib make gnuplot-nox coreutils time >/dev/null
else
  sudo apt-get update -qq
  sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib make gnuplot-nox coreutils time >/dev/null
fi

for tool in tclsh make gnuplot xschem ngspice iverilog vvp magic signoff stdbuf python3 yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 PDK is not under PDK_ROOT"; exit 1; }
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts"; exit 1; }
"${PYTHON_EXE:-/nonexistent}" -c 'import klayout.db' || { echo "setup: PYTHON_EXE has no klayout module"; exit 1; }
mkdir -p "${HOME:?}/.xschem"
