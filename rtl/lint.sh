#!/usr/bin/env bash
# Lint and trial synthesis of the logic
set -euo pipefail
cd "$(dirname "$0")/.."

TOP=ermdutysynth_logic
LIBERTY="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
WORK="${1:-$(mktemp -d /tmp/ermdutysynth-lint.XXXXXX)}"
mkdir -p "$WORK"

command -v yosys > /dev/null || { echo "lint: yosys is missing" >&2; exit 1; }
[ -f "$LIBERTY" ] || { echo "lint: no liberty file at $LIBERTY" >&2; exit 1; }

# Fail on any Yosys or slang warning, leaving out ABC's own notes
check_log() {
    local log="$1"
    if grep -i -E "(^|: )warning:" "$log" | grep -v "^ABC: "; then
        echo "lint: warnings in $log" >&2
        exit 1
    fi
}

# Elaborate and check the RTL
echo "lint: reading rtl/*.sv with read_slang" >&2
yosys -q -l "$WORK/lint.log" -p "
    read_slang rtl/*.sv;
    hierarchy -check -top $TOP;
    proc;
    check -assert;
    select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr;
    write_rtlil $WORK/elaborated.il;
" > /dev/null || { echo "lint: RTL check failed, see $WORK/lint.log" >&2; exit 1; }
check_log "$WORK/lint.log"

# Find never-assigned variables
# read_slang ties them to a constant x through a \$buf cell, which check does not report.
awk '/^ *cell \$buf /     { in_buffer = 1 }
     /^ *end$/             { in_buffer = 0 }
     in_buffer && /connect \\A .*[0-9]+'"'"'[01]*x/ { print; found = 1 }
     END                   { exit found }' "$WORK/elaborated.il" \
    || { echo "lint: a variable is read but never assigned, see $WORK/elaborated.il" >&2; exit 1; }

# Map onto sky130_fd_sc_hd
# Keep ABC off the lpflow and probe cells, as the OpenROAD platform does.
echo "lint: synthesising for sky130_fd_sc_hd (tt liberty)" >&2
yosys -q -l "$WORK/synth.log" -p "
    read_liberty -lib $LIBERTY;
    read_slang rtl/*.sv;
    synth -top $TOP -flatten;
    select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*;
    dfflibmap -liberty $LIBERTY;
    abc -liberty $LIBERTY -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*;
    opt_clean;
    check -assert;
    select -assert-none t:\$*;
    tee -o $WORK/cells.txt stat -liberty $LIBERTY;
    write_verilog -noattr $WORK/$TOP.v;
" > /dev/null || { echo "lint: synthesis check failed, see $WORK/synth.log" >&2; exit 1; }
check_log "$WORK/synth.log"

grep -E "Chip area|cells$" "$WORK/cells.txt" >&2 || true
echo "lint: clean, logs in $WORK" >&2
