# The model's aging mode over the mission profile (outside CI): the aging bench once at each
# corner's own supply and temperature and at sf, 125 C (the read margin's worst point), for
# signoff's header and netlist of each; then the whole table on each (suksleep/aging_table.py),
# docs/aging.md and docs/img/aging_rsnm.png (needs matplotlib).
AGING_OUT ?= build/aging
JOBS ?= 3
AGING_POINTS ?= tt:27 ss:-40 ff:125 sf:-40 fs:125 sf:125
.PHONY: aging
aging: all
	@rm -rf $(AGING_OUT) && mkdir -p $(AGING_OUT)/tables
	@for p in $(AGING_POINTS); do echo $$p; done | xargs -P $(JOBS) -I{} sh -c '\
	  c=$$(echo {} | cut -d: -f1); t=$$(echo {} | cut -d: -f2); out=$(AGING_OUT)/run.$$c.$$t; \
	  signoff sim signoff/suksleep.toml aging --corner $$c --samples 0 --at temp=$$t --out $$out > $$out.log 2>&1 || exit 1; \
	  python3 -m suksleep.aging table $$(ls -d $$out/spec/aging/*) $(AGING_OUT)/tables'
	python3 -m suksleep.aging report $(AGING_OUT)/tables/*.json docs/aging.md
	python3 scripts/plot_aging.py $(AGING_OUT)/plot.json docs/img/aging_rsnm.png
