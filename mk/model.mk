# The margin-and-yield model's table (outside CI): its nominal runs at every corner, and at
# 1.62 V, -40 and 125 C for the hold SNM; docs/model.md (scripts/model_table.py).
.PHONY: model-table
model-table: all
	signoff sim signoff/suksleep.toml model --corner tt,ss,ff,sf,fs --samples 0 --out build/model/corners
	signoff sim signoff/suksleep.toml model --corner tt,ss,ff,sf,fs --samples 0 --at vdd=1.62 --at temp=-40,125 --out build/model/hold
	python3 scripts/model_table.py build/model/corners build/model/hold docs/model.md
