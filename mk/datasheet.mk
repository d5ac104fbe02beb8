# The datasheet's characterisation, outside CI (results, failures too, in docs/char.md; the
# datasheet docs/datasheet.md quotes them, naming each run).
#   char            setup and hold of A, D, WE, CE and SLEEP (benches/char/pins.spice) at the
#                   corners of char/char.toml: ss 1.62 V and ff 1.98 V at -40 and 125 C
#   datasheet-runs  the macro benches over temperature (scripts/ds_runs.sh): active current at
#                   tt, standby at tt and ff, read access where CI has no figure
#   datasheet-mc    the cell bench's 200 mismatch samples at every corner, and its nominal run at
#                   tt (butterflies)
#   datasheet-hold-mc the hold bench's 200 mismatch samples at every corner, both temperatures
#   datasheet-wake  the wake bench at tt rerun with wrdata of the package current (scripts/wake_wave.sh)
#   datasheet-report  docs/char.md from the logs of the runs above (scripts/ds_report.py)
#   datasheet-plots   docs/img/*.png from the same runs (scripts/plot_*.py; needs matplotlib)
# DS_OUT (default build/ds) holds every run's folder and log; JOBS runs at once (default 3).
DS_OUT ?= build/ds
JOBS ?= 3
CHAR_CORNERS ?= ss_m40 ff_125 ss_125 ff_m40
.PHONY: char datasheet-runs datasheet-mc datasheet-hold-mc datasheet-report datasheet-plots datasheet

char: all
	@mkdir -p $(DS_OUT)
	@for c in $(CHAR_CORNERS); do echo $$c; done | xargs -P $(JOBS) -I{} sh -c '\
	  log=$(DS_OUT)/pins.{}.log; \
	  cmd="signoff sim char/char.toml pins --corner {} --out $(DS_OUT)/run.pins.{}"; \
	  { echo "command: $$cmd"; echo "date: $$(date -u +%Y-%m-%dT%H:%MZ)"; echo "commit: $$(git rev-parse --short HEAD)"; } > $$log; \
	  $$cmd >> $$log 2>&1; echo "exit $$?" >> $$log; echo "char: pins {}: $$(tail -n 1 $$log)"'

datasheet-runs: all
	DS_OUT=$(DS_OUT) JOBS=$(JOBS) sh scripts/ds_runs.sh

datasheet-mc: all
	@mkdir -p $(DS_OUT)
	@for r in tt:200 tt:0 ss,ff,sf,fs:200; do c=$${r%%:*}; n=$${r#*:}; k=$$(echo $$c | tr , _); \
	  log=$(DS_OUT)/cell.$$k.mc$$n.log; \
	  cmd="signoff sim signoff/suksleep.toml cell --corner $$c --samples $$n -j 1 --out $(DS_OUT)/run.cell.$$k.mc$$n"; \
	  { echo "command: $$cmd"; echo "date: $$(date -u +%Y-%m-%dT%H:%MZ)"; echo "commit: $$(git rev-parse --short HEAD)"; } > $$log; \
	  $$cmd >> $$log 2>&1; echo "exit $$?" >> $$log; echo "datasheet: cell $$c samples $$n: $$(tail -n 1 $$log)"; \
	done

# The hold bench's 200 mismatch samples at every corner and both temperature ends (its rows'
# own `at`), for hold SNM's mean and sigma: one run a corner, JOBS at once
HOLD_CORNERS ?= tt ss ff sf fs
datasheet-hold-mc: all
	@mkdir -p $(DS_OUT)
	@for c in $(HOLD_CORNERS); do echo $$c; done | xargs -P $(JOBS) -I{} sh -c '\
	  k={}; log=$(DS_OUT)/hold.$$k.mc200.log; \
	  cmd="signoff sim signoff/suksleep.toml hold --corner {} --samples 200 -j 1 --out $(DS_OUT)/run.hold.$$k.mc200"; \
	  { echo "command: $$cmd"; echo "date: $$(date -u +%Y-%m-%dT%H:%MZ)"; echo "commit: $$(git rev-parse --short HEAD)"; } > $$log; \
	  $$cmd >> $$log 2>&1; echo "exit $$?" >> $$log; echo "datasheet: hold {} samples 200: $$(tail -n 1 $$log)"'

datasheet-report:
	python3 scripts/ds_report.py $(DS_OUT) docs/char.md

datasheet-plots:
	python3 scripts/plot_currents.py $(DS_OUT) docs/img
	# the model's normal over the histogram: its read-SNM mean and sigma at tt, from the model
	# bench's nominal run that `make model-table` leaves in build/model/corners
	m=build/model/corners/spec/model/tt/command.log; test -f $$m || { echo "run make model-table first"; exit 1; }; \
	python3 scripts/plot_cell.py $(DS_OUT) docs/img --normal $$(sed -n 's/^rsnm_mean_mv = //p' $$m) $$(sed -n 's/^rsnm_sigma_mv = //p' $$m)
	python3 scripts/plot_datasheet.py $(DS_OUT) $(DS_OUT)/run.hold.tt.mc200/spec/hold/tt_temp_-40_vdd_1.62_sample_1

datasheet: char datasheet-runs datasheet-mc datasheet-hold-mc datasheet-wake datasheet-report datasheet-plots

# The drawn cells' bounding boxes (scripts/layout_area.tcl), for the datasheet's area
.PHONY: layout-area
layout-area: build/layout/array.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/layout_area.tcl </dev/null 2>&1 | grep '^area '

# The wake currents' waveforms for docs/img/wake_tt.png (scripts/wake_wave.sh, then
# scripts/plot_datasheet.py)
.PHONY: datasheet-wake
datasheet-wake: all
	DS_OUT=$(DS_OUT) sh scripts/wake_wave.sh

# Where each input pin goes: the instances of the top netlist that each pin's net reaches
# (continuation lines joined), and inside ctrl and wake_seq, the devices and instances on each
.PHONY: pins-path
pins-path: build/netlist/suksleep.spice build/netlist/ctrl.spice build/netlist/wake_seq.spice
	@for f in suksleep ctrl wake_seq; do \
	  awk '/^\+/ { line = line " " substr($$0, 2); next } { if (line != "") print line; line = $$0 } END { print line }' \
	    build/netlist/$$f.spice | grep -v '^\*' | grep -v '^\.subckt' > build/netlist/$$f.joined; done
	@for n in CLK CE WE 'A[0]' 'A[1]' 'A[2]' 'A[3]' 'A[4]' 'A[5]' 'D[0]' 'D[1]' 'D[2]' 'D[3]' SLEEP FAST RST_N; do \
	  printf '%s reaches in the top:' "$$n"; awk -v n="$$n" '{ for (i = 2; i <= NF; i++) if ($$i == n) { printf " %s", $$1; break } }' build/netlist/suksleep.joined; \
	  printf '; in ctrl:'; awk -v n="$$n" '{ for (i = 2; i <= NF; i++) if ($$i == n) { printf " %s(%s)", $$1, ($$1 ~ /^XM/ ? $$6 : $$NF); break } }' build/netlist/ctrl.joined; \
	  printf '; in wake_seq:'; awk -v n="$$n" '{ for (i = 2; i <= NF; i++) if ($$i == n) { printf " %s(%s)", $$1, $$NF; break } }' build/netlist/wake_seq.joined; echo; done
