#!/usr/bin/env bash
# installs what the benches, tests and plots need on a fresh machine
set -euo pipefail

if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make git >/dev/null
fi

python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest control cocotb

for tool in ngspice iverilog vvp yosys magic netgen signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
for library in /usr/local/lib/ngspice/ivlng.so /usr/local/lib/ngspice/ivlng.vpi; do
    [ -e "$library" ] || { echo "setup: $library is missing" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; exit 1; }
