#!/usr/bin/env bash
# Netlist one schematic for LVS with the project's rc: netlist.sh SCHEMATIC NETLIST
#
# xschem exits 0 after a missing symbol, so its log and netlist are read too.

set -u
schematic=$1
netlist=$2
here=$(cd "$(dirname "$0")" && pwd)

mkdir -p "$(dirname "$netlist")" "$HOME/.xschem"
rm -f "$netlist"
PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A} BAMRES_BUILD=${BAMRES_BUILD:-build} \
    ${XSCHEM:-xschem} -n -s -r -x -q --rcfile "$here/xschemrc" \
    --tcl 'set lvs_netlist 1; set undo_type memory' -o "$(dirname "$netlist")" -N "$(basename "$netlist")" \
    "$schematic" </dev/null >"$netlist.log" 2>&1
status=$?

# Find the first reason to refuse the netlist
name=$(basename "$schematic" .sch)
reason=
if line=$(grep -m1 -i -E '^error|: error|symbol not found|unable to open|malformed|no matching' "$netlist.log"); then
    reason=$(echo "$line" | sed 's/^[a-z_]*(): //')
elif [ $status != 0 ]; then
    reason="xschem exited with status $status"
elif [ ! -s "$netlist" ]; then
    reason="no netlist written"
elif line=$(grep -m1 'IS MISSING' "$netlist"); then
    reason=$(echo "$line" | sed 's/^\* *//')
elif ! grep -q -E "^\.subckt $name [^ ]" "$netlist"; then
    reason="no .subckt $name with ports"
fi
if [ -n "$reason" ]; then
    echo "xschem: $schematic: $reason" >&2
    rm -f "$netlist"
    exit 1
fi
echo "xschem: $netlist from $schematic"
