# The soft-wake sequencer: its transistor netlist, its bench and its flow.
#   seq-netlist  rtl/wake_seq.sv synthesised to kit cells, as build/netlist/wake_seq.spice
#   seq-bench    the self-checking bench in Icarus and Verilator (tb/run.sh)
#   seq-flow     the stock OpenROAD flow on sky130hd (flow/run.sh)
.PHONY: seq-netlist seq-bench seq-flow
seq-netlist: build/netlist/wake_seq.spice

build/netlist/wake_seq.spice: rtl/wake_seq.sv scripts/synth_wake_seq.sh scripts/synth_wake_seq.py
	sh scripts/synth_wake_seq.sh

seq-bench:
	sh tb/run.sh

seq-flow:
	sh flow/run.sh

# The kit cells that the synthesised netlist uses, beside those declared in signoff/parts/seq.toml.
.PHONY: seq-cells
seq-cells: build/netlist/wake_seq.spice
	@grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $< | sort -u > build/seq/cells_used.txt
	@grep -o '^name = "sky130_fd_sc_hd__[a-z0-9_]*"' signoff/parts/seq.toml | sed 's/name = "//; s/"//' | sort -u > build/seq/cells_declared.txt
	@diff build/seq/cells_used.txt build/seq/cells_declared.txt && echo "kit cells: declared as used"
