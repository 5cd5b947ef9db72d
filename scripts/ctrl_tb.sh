#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# ctrl_tb.sh   Controller bench in the model and reset test
# ---------------------------------------------------------------------------
# Usage: bash scripts/ctrl_tb.sh [OUT_DIR]   (OUT_DIR defaults to $SIGNOFF_DIR)

set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
STDCELL=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell

die() {
    echo "ctrl_tb: $*" >&2
    exit 1
}

# ---- Figure lines ----
# Prints the one line "NAME = N" of a log, or fails when it is missing,
# repeated or not a whole number.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^${name} = " "$log" 2>/dev/null)
    if [ -z "$lines" ]; then
        echo "ctrl_tb: no figure ${name} in ${log}" >&2
        return 1
    fi
    if [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        echo "ctrl_tb: figure ${name} printed more than once in ${log}" >&2
        return 1
    fi
    if ! [[ $lines =~ ^${name}\ =\ [0-9]+$ ]]; then
        echo "ctrl_tb: figure ${name} is not a count: ${lines}" >&2
        return 1
    fi
    echo "$lines"
}

# ---- Gate-level netlist ----
# rtl/synth.ys is run as it stands, with its build folder moved into the
# run folder so that build/ is left alone. The module is renamed so that
# the reset test holds it next to the RTL.
synthesise() {
    local gates=$1
    mkdir -p "$gates"
    cp "$STDCELL/lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$gates/typ.lib" || return 1
    if sed 's#build/ctrl/##g' rtl/synth.ys | grep -q 'build/'; then
        echo "ctrl_tb: rtl/synth.ys names a build path other than build/ctrl/" >&2
        return 1
    fi
    sed "s#build/ctrl/#${gates}/#g" rtl/synth.ys > "$gates/synth.ys" || return 1
    TMPDIR=/tmp yosys -q -l "$gates/synth.log" "$gates/synth.ys" > /dev/null || return 1
    sed 's/^module ctrl(/module ctrl_gates(/' "$gates/ctrl_netlist.v" > "$gates/ctrl_gates.v" || return 1
    grep -q '^module ctrl_gates(' "$gates/ctrl_gates.v"
}

# ---- Compile and run ----
simulate() {
    local name=$1 out=$2
    shift 2
    iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
        || die "$name did not compile, see $out/$name.compile.log"
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 \
        || die "$name stopped with an error, see $out/$name.log"
    grep -q '\$finish called' "$out/$name.log" || die "$name did not reach \$finish"
}

main() {
    local out=${1:-${SIGNOFF_DIR:-}}
    [ -n "$out" ] || die "give an output folder or set SIGNOFF_DIR"
    mkdir -p "$out" || die "cannot make $out"
    out=$(cd "$out" && pwd)
    cd "$ROOT" || die "cannot enter $ROOT"

    for tool in iverilog vvp yosys; do
        command -v "$tool" > /dev/null || die "$tool is not on the PATH"
    done
    [ -f "$STDCELL/verilog/sg13g2_stdcell.v" ] || die "no standard-cell Verilog under $STDCELL"

    synthesise "$out/gates" || die "synthesis of rtl/ctrl.sv failed, see $out/gates"

    simulate ctrl_tb "$out" rtl/ctrl.sv model/cuyama.sv tests/ctrl_tb.sv
    simulate ctrl_reset_tb "$out" -DGATES rtl/ctrl.sv "$out/gates/ctrl_gates.v" \
        "$STDCELL/verilog/sg13g2_stdcell.v" "$STDCELL/verilog/sg13g2_udp.v" tests/ctrl_reset_tb.sv

    grep -h -E '^(ctrl_tb|ctrl_reset_tb): ' "$out/ctrl_tb.log" "$out/ctrl_reset_tb.log"
    grep -h -E '^(FAIL|UNKNOWN|DIFFERENT) ' "$out/ctrl_tb.log" "$out/ctrl_reset_tb.log" | head -n 10 >&2

    figure failures "$out/ctrl_tb.log" || exit 1
    figure edges_checked "$out/ctrl_tb.log" || exit 1
    figure reset_unknowns "$out/ctrl_reset_tb.log" || exit 1
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    main "$@"
fi
