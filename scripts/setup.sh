#!/usr/bin/env bash
# Set-up for OSSRAC on a fresh machine of the project's kind: checks the tools the machine
# brings (ngspice with d_cosim's Icarus bridge, Icarus Verilog, the kit, signoff), installs the
# Debian packages and the Python packages the project imports. Fails on anything missing.
set -euo pipefail
need_apt=()
command -v make >/dev/null || need_apt+=(make)
command -v patch >/dev/null || need_apt+=(patch)
command -v python3 >/dev/null || need_apt+=(python3)
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
for tool in ngspice iverilog vvp signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not found (it comes with the machine)" >&2; exit 1; }
done
ivl=$(dirname "$(dirname "$(command -v ngspice)")")/lib/ngspice/ivlng.so
[ -f "$ivl" ] || { echo "setup: ngspice's Icarus bridge $ivl not found" >&2; exit 1; }
: "${PDK_ROOT:?setup: PDK_ROOT is not set}"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ] || { echo "setup: ihp-sg13g2 models not found under $PDK_ROOT" >&2; exit 1; }
python3 - <<'PY' 2>/dev/null || PIP_NO_CACHE_DIR=1 python3 -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
import numpy, scipy, matplotlib, pytest
PY
python3 -c 'import numpy, scipy, matplotlib, pytest'
