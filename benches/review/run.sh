#!/bin/sh
# ==============================================================================
#  run.sh   review runs of the SKY130 4T bitcell
# ==============================================================================

set -e
cd "$(dirname "$0")/../.."

SCHEMATIC=build/sky130/spice/gc4t_bitcell.spice
EXTRACTED=build/signoff/gc_sky130/netlists/gc4t_bitcell.spice

# ------------------------------------------------------------------------------
#  Model library from the kit
# ------------------------------------------------------------------------------

if [ -z "${PDK_ROOT:-}" ]; then
    echo "run.sh: PDK_ROOT is not set, and the model libraries are read from \$PDK_ROOT" >&2
    exit 1
fi
LIBRARY=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
if [ ! -f "$LIBRARY" ]; then
    echo "run.sh: the SKY130 model library $LIBRARY is missing" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
#  Deck copies per netlist
# ------------------------------------------------------------------------------

# Each deck is copied with the model library filled in and its cell netlist and
# level file swapped, so that the schematic and the extracted cell run the same
# stimulus.
prepare() {
    netlist=$1
    out=$2
    mkdir -p "$out"
    for deck in write_pulse_ss hold_aged_ff read_column_ff; do
        sed -e "s|{{model_library}}|$LIBRARY|" \
            -e "s|^\.include $SCHEMATIC|.include $netlist|" \
            -e "s|^\.include build/review/schematic/levels_ff.spice|.include $out/levels_ff.spice|" \
            benches/review/$deck.cir > "$out/$deck.cir"
    done
}

run() {
    out=$1
    echo "== $out"

    ngspice -b "$out/write_pulse_ss.cir" > "$out/write_pulse_ss.log" 2>&1
    grep -E '^(sn_|t_write|i_pr)' "$out/write_pulse_ss.log"

    ngspice -b "$out/hold_aged_ff.cir" > "$out/hold_aged_ff.log" 2>&1
    grep -E '^(sn_|hold|steps)' "$out/hold_aged_ff.log"

    awk '/^sn_one_fresh_v/  { one_fresh = $3 }
         /^sn_zero_fresh_v/ { zero_fresh = $3 }
         /^hold 500u/       { one_aged = $5; zero_aged = $8 }
         END { printf ".param one_fresh=%s zero_fresh=%s one_aged=%s zero_aged=%s\n",
                      one_fresh, zero_fresh, one_aged, zero_aged }' \
        "$out/hold_aged_ff.log" > "$out/levels_ff.spice"

    ngspice -b "$out/read_column_ff.cir" > "$out/read_column_ff.log" 2>&1
    grep -E '^(column|selected)' "$out/read_column_ff.log"
}

# ------------------------------------------------------------------------------
#  Schematic, then extracted cell
# ------------------------------------------------------------------------------

prepare $SCHEMATIC build/review/schematic
run build/review/schematic

if [ -f $EXTRACTED ]; then
    prepare $EXTRACTED build/review/extracted
    run build/review/extracted
fi
