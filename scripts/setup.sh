#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh : installs the packages that the benches and tests use
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
need=()
for tool in make rsync verilator iverilog; do
    command -v "$tool" >/dev/null || need+=("$tool")
done
if [ ${#need[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need[@]}"
fi

# machine tools that no registry serves
for tool in ngspice signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ] \
    || { echo "setup: the sky130A kit is not under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }

# Python packages
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
