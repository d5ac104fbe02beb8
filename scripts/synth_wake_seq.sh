#!/bin/sh
# Synthesise rtl/wake_seq.sv to sky130_fd_sc_hd cells (typical Liberty, tt 25 C 1.80 V) with
# Yosys, then write build/netlist/wake_seq.spice: one .subckt of X instances of the kit's
# cells, in the kit SPICE's pin order, supplies tied to VDD and VSS (scripts/synth_wake_seq.py).
# EN[0] and ENP are one function: a buf_1 (insbuf) drives ENP apart, as two pins need.
# $out/wake_seq_gl.v is the mapped netlist before that buffer, for gate-level simulation.
# SEQ_SYNTH_DIR and SEQ_NETLIST move the outputs. Run from the project's root. Exits non-zero on any failure.
set -eu
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
out=${SEQ_SYNTH_DIR:-build/seq/synth}         # Yosys log, statistics, gate-level Verilog
netlist=${SEQ_NETLIST:-build/netlist/wake_seq.spice}
mkdir -p "$out" "$(dirname "$netlist")"
# Cells kept out: the low-power flavours with extra supply pins, and the probes.
dont_use="-dont_use *lpflow* -dont_use *probe* -dont_use *_0 -dont_use *fa_* -dont_use *ha_*"
yosys -q -l "$out/yosys.log" -p "
  read_liberty -lib $lib
  read_slang rtl/wake_seq.sv --top wake_seq
  synth -top wake_seq -flatten -nofsm
  dfflibmap -liberty $lib $dont_use
  abc -liberty $lib $dont_use
  opt_clean -purge
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  write_verilog -noattr $out/wake_seq_gl.v
  splitnets -ports
  opt_clean -purge
  insbuf -buf sky130_fd_sc_hd__buf_1 A X
  check -assert
  tee -o $out/stat.txt stat -liberty $lib
  write_verilog -noattr $out/wake_seq.v
  write_json $out/wake_seq.json
"
python3 scripts/synth_wake_seq.py "$out/wake_seq.json" "$spice" "$netlist"
grep -E "cells|sky130_fd_sc_hd__|Chip area" "$out/stat.txt"
# The architecture's budget: at most 4 flops and 30 cells (the SPICE netlist, buffer included).
cells=$(grep -c '^x' "$netlist")
flops=$(grep -c 'sky130_fd_sc_hd__df' "$netlist")
echo "seq_cells = $cells"
echo "seq_flops = $flops"
[ "$cells" -le 30 ] && [ "$flops" -le 4 ] || { echo "over budget: $cells cells, $flops flops" >&2; exit 1; }
