#!/bin/sh
# The sequencer's self-checking bench, in Icarus and in Verilator, from the project's root.
# Three runs of tb/tb_wake_seq.sv: the RTL in Icarus, the RTL in Verilator, and the netlist
# that scripts/synth_wake_seq.sh maps to kit cells (the kit's Verilog models) in Icarus.
# Prints each run's figures, then the totals that signoff reads:
#   failures = mismatches with the model and the protocol, all three runs
#   unknown_outputs = X or Z outputs from reset on, both Icarus runs (Verilator is two-state)
#   samples = compared samples, all three runs
# Exits non-zero when a simulator fails to build or run, or prints no figure.
set -eu
out=${SEQ_BENCH_DIR:-build/seq/bench}
rm -rf "$out"; mkdir -p "$out"
src="rtl/wake_seq.sv tb/wake_seq_model.sv tb/tb_wake_seq.sv"

iverilog -g2012 -o "$out/tb.vvp" $src
vvp -n "$out/tb.vvp" > "$out/icarus.log"
verilator --binary --timing --top-module tb_wake_seq -Mdir "$out/verilator" -j 1 $src > "$out/verilator_build.log" 2>&1 \
  || { cat "$out/verilator_build.log"; exit 1; }
"$out/verilator/Vtb_wake_seq" > "$out/verilator.log"
SEQ_SYNTH_DIR=$out/synth SEQ_NETLIST=$out/synth/wake_seq.spice sh scripts/synth_wake_seq.sh > "$out/synth.log"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$out/gates.vvp" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
  "$out/synth/wake_seq_gl.v" tb/wake_seq_model.sv tb/tb_wake_seq.sv 2> "$out/gates_build.log" \
  || { cat "$out/gates_build.log"; exit 1; }
vvp -n "$out/gates.vvp" > "$out/gates.log"

figure() {  # figure NAME LOG: the value printed as "NAME = value", or fail
  v=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  [ -n "$v" ] || { echo "no '$1' in $2" >&2; exit 1; }
  echo "$v"
}
fi=$(figure failures "$out/icarus.log");        fv=$(figure failures "$out/verilator.log")
si=$(figure samples "$out/icarus.log");         sv=$(figure samples "$out/verilator.log")
fg=$(figure failures "$out/gates.log");          sg=$(figure samples "$out/gates.log")
ui=$(figure unknown_outputs "$out/icarus.log");  ug=$(figure unknown_outputs "$out/gates.log")
grep -E '^(MISMATCH|PROTOCOL|UNKNOWN)' "$out/icarus.log" "$out/verilator.log" "$out/gates.log" | head -20 || true
[ "$si" -gt 0 ] && [ "$sv" -gt 0 ] && [ "$sg" -gt 0 ] || { echo "no samples compared" >&2; exit 1; }
echo "failures_icarus = $fi"
echo "failures_verilator = $fv"
echo "failures_gates = $fg"
echo "samples_icarus = $si"
echo "samples_verilator = $sv"
echo "samples_gates = $sg"
echo "unknown_outputs_icarus = $ui"
echo "unknown_outputs_gates = $ug"
echo "failures = $((fi + fv + fg))"
echo "unknown_outputs = $((ui + ug))"
echo "samples = $((si + sv + sg))"
