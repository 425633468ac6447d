#!/usr/bin/env bash
# ----------------------------------------------------------------------
# make_reports.sh
# Writes the Netgen reports of the LVS verdict tests
# ----------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")"
setup=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# report layout schematic description
report() {
    local name=$1 layout=$2 schematic=$3 description=$4
    local cell=${layout%%_*}
    LVS_LAYOUT=$layout LVS_SCHEMATIC=$schematic LVS_CELL=$cell \
        LVS_SETUP=$setup LVS_REPORT=raw.out \
        netgen -batch source ../../../flow/lvs.tcl >netgen.out 2>&1 </dev/null
    {
        echo "* ----------------------------------------------------------------------"
        echo "* $name.out"
        echo "* $description, written by make_reports.sh"
        echo "* ----------------------------------------------------------------------"
        cat raw.out
    } >"$name.out"
    rm -f raw.out netgen.out
}

report match       pair_layout.spice    pair.cdl         "Netgen report, pair matches"
report mismatch    pair_layout.spice    pair_gate.cdl    "Netgen report, pair mismatch"
report property    pair_layout.spice    pair_wide.cdl    "Netgen report, pair widths differ"
report extra_pin   pair_extra_pin.spice pair.cdl         "Netgen report, unmatched layout pin"
report tap         tap_layout.spice     tap.cdl          "Netgen report, tie cell"
report tap_no_bias tap_layout.spice     tap_no_bias.cdl  "Netgen report, tie cell pins differ"

# a report cut before its final result
sed -e '/^Final result/,$d' -e 's/^\* match.out$/* truncated.out/' \
    -e 's/^\* Netgen report, pair matches,/* Netgen report cut before its result,/' \
    match.out >truncated.out
