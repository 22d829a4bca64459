#!/bin/sh
# The `logic` command bench (signoff/elmtap.toml): synthesises rtl/sar_logic.sv of this tree with
# flow/synth.tcl into $SIGNOFF_DIR/logic, compiles benches/logic/tb_logic.sv around the netlist
# and the kit's cell models in Icarus, runs it and prints its figures (failures, unknown_outputs).
# Exits non-zero when synthesis, Icarus or the bench fails to finish.
set -eu
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
out=$SIGNOFF_DIR/logic
mkdir -p "$out"

LOGIC_OUT=$out yosys -q -l "$out/synth.log" -c flow/synth.tcl
# Icarus cannot compile the cell models' specify blocks: a run-time copy without them, the
# delayed_* nets taken as the pins themselves (as the Makefile builds it for d_cosim)
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' \
    -e '/^[[:space:]]*wire delayed_/d' -e 's/delayed_//g' \
    "$STDCELL/verilog/sg13g2_stdcell.v" > "$out/sg13g2_stdcell_nospecify.v"
iverilog -g2012 -s tb_logic -o "$out/tb_logic.vvp" benches/logic/tb_logic.sv "$out/sar_logic.v" \
    "$out/sg13g2_stdcell_nospecify.v" "$STDCELL/verilog/sg13g2_udp.v"
vvp -n "$out/tb_logic.vvp" > "$out/tb_logic.log"
cat "$out/tb_logic.log"
grep -qx "done" "$out/tb_logic.log" || { echo "the logic bench did not finish" >&2; exit 1; }
grep -qE "^failures = [0-9]+$" "$out/tb_logic.log" || { echo "no failures figure" >&2; exit 1; }
grep -qE "^unknown_outputs = [0-9]+$" "$out/tb_logic.log" || { echo "no unknown_outputs figure" >&2; exit 1; }
