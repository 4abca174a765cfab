#!/usr/bin/env bash
# Kit rules on the drawn core
set -euo pipefail
cd "$(dirname "$0")/.."

# Check the netlist that signoff extracted from the same GDS. signoff takes no
# figure from a command that never opens $SIGNOFF_NETLIST.
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  grep -qi '^\.subckt burl_core ' "$SIGNOFF_NETLIST" || { echo "kit_rules: $SIGNOFF_NETLIST holds no burl_core" >&2; exit 1; }
fi

# measure LU.b and the wide-line spacing rules
"${PYTHON_EXE:-python3}" scripts/kit_rules.py build/layout/burl_core.gds burl_core
