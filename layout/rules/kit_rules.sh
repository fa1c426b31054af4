#!/usr/bin/env bash
# LU.b and wide-line spacing on one layout: kit_rules.sh [GDS [TOP]]
set -euo pipefail

rules=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$rules/../.." && pwd)
gds=${1:-$root/build/gds/ota1.gds}
top=("${@:2:1}")

# Under signoff the cell to check is the one whose extracted netlist is being signed
if [[ ${#top[@]} -eq 0 && -n ${SIGNOFF_NETLIST:-} ]]; then
    cell=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$SIGNOFF_NETLIST")
    if [[ -z $cell ]]; then
        echo "kit_rules: no .subckt in $SIGNOFF_NETLIST" >&2
        exit 1
    fi
    top=("$cell")
fi

# Any interpreter with the klayout module will do (the project's venv has it)
python=${PYTHON:-python3}

# Print nothing until both have passed, so a failure leaves no figure behind
lu_b=$("$python" "$rules/lu_b.py" "$gds" "${top[@]}")
spacing=$("$python" "$rules/wide_spacing.py" "$gds" "${top[@]}")
printf '%s\n%s\n' "$lu_b" "$spacing"
