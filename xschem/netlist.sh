#!/usr/bin/env bash
# Usage: netlist.sh SCH OUTDIR  (writes OUTDIR/<cell>.spice)
set -u

die() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# arguments and environment
[ $# -eq 2 ] || die "usage: netlist.sh SCH OUTDIR"
schematic=$1
outdir=$2
case $schematic in
    *.sch) ;;
    *) die "$schematic is not an xschem schematic (.sch)" ;;
esac
[ -f "$schematic" ] || die "schematic $schematic not found"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
kit=${PDK:-sky130A}
rcfile=$PDK_ROOT/$kit/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || die "no xschemrc for kit $kit at $rcfile"
command -v xschem >/dev/null || die "xschem is not on PATH"

# xschem can exit 1 without a netlist when HOME has no .xschem folder
[ -n "${HOME:-}" ] || die "HOME is not set"
mkdir -p "$HOME/.xschem" || die "cannot create $HOME/.xschem"
mkdir -p "$outdir" || die "cannot create $outdir"

cell=$(basename "$schematic" .sch)
schematic=$(cd "$(dirname "$schematic")" && pwd)/$cell.sch
outdir=$(cd "$outdir" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

# Each run writes into its own folder next to the target, so parallel runs
# never share a netlist folder and the final rename is atomic.
workdir=$(mktemp -d "$outdir/.$cell.XXXXXX") || die "cannot create a work folder in $outdir"
trap 'rm -rf "$workdir"' EXIT
trap 'exit 1' HUP INT TERM
log=$workdir/xschem.log

# We keep xschem's simulation format rather than lvs_netlist. The kit's
# lvs_format drops the junction areas and mult, and without mult the model
# scales the mismatch of an m=11 device as if it were one finger. Netgen
# ignores both. The bespice server is switched off because it would claim a
# TCP port in every run. xschem finds a bare symbol name of our own in its
# working folder only, so it runs in the schematic's folder.
(cd "$(dirname "$schematic")" && xschem -n -s -q -x -r \
    --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set bespice_listen_port {}' \
    -o "$workdir" -N "$cell.spice" \
    "$schematic") </dev/null >"$log" 2>&1
status=$?

# A damaged line is skipped with a message and exit 0, and a cut-off device
# comes back as a default one, so the log is searched as well.
problem=$(awk '
    /SKIP RECORD/ { getline skipped; print "skipped line: " skipped; exit }
    /SKIP|missing fields|malformed|not found|unable to open|can not open|syntax error|Error|ERROR|WARNING/ { print; exit }
' "$log")
if [ $status -ne 0 ]; then
    [ -n "$problem" ] || problem=$(grep -v '^[[:space:]]*$' "$log" | tail -n1)
    die "xschem failed on $schematic (exit $status)${problem:+: $problem}"
fi
[ -z "$problem" ] || die "xschem could not read $schematic: $problem"

# netlist checks
written=$workdir/$cell.spice
[ -s "$written" ] || die "xschem wrote no netlist for $schematic"
grep -q "^\.subckt $cell " "$written" || die "netlist of $cell has no .subckt $cell line"
grep -q '^\.ends' "$written" || die "netlist of $cell has no .ends line"
if grep -q 'IS MISSING' "$written"; then
    die "netlist of $cell refers to a missing symbol"
fi
grep -q '^[A-Za-z]' "$written" || die "netlist of $cell has no devices"

mv -f "$written" "$netlist" || die "cannot write $netlist"
