# suksleep datasheet (first cut, schematic)

64 words by 4 bits of six-transistor SRAM for SKY130, with per-column PMOS header power gating,
diode-connected PMOS retention clamps, a replica column that times sense enable and word-line
reset, and a sequencer for fast or soft wake. Supply 1.62 to 1.98 V; data retained asleep from
-40 to 125 C.

Every figure here comes from the **schematic** of the first cut (before the column tile was
drawn and before the sense amplifier that decides at SAE), with junction areas and estimated
wire loads, from the run named. The macro now runs on the extracted column tiles, with the new
sense amplifier: its current figures are in README.md (Results); this sheet is brought up to
date with the model and the remaining characterisation. "CI run" is `bash .ci/run` on a clean clone of commit
0b645ac (README.md, Results). Nothing here is signed off: only SIGNOFF PASS is, and
`signoff/pending` lists what is unmet or not built.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | one supply; n-wells of the array and the always-on cells on VDD, of the gated periphery on VDDP |
| CLK | in | the rising edge samples CE, WE, A, D and SLEEP into registers |
| CE, WE | in | access enable (taken only while READY = 1); WE 1 write, 0 read |
| A[5:0] | in | A[5:2] row, A[1:0] column; word = 4 * row + column |
| D[3:0], Q[3:0] | in, out | data; Q holds the last word read and is 0 while the macro sleeps |
| SLEEP | in | 1 = standby; the clock may stop from the second rising edge after SLEEP = 1 |
| FAST | in | 1 fast wake, 0 soft wake; held from the edge that starts a wake |
| RST_N | in | asynchronous reset of the sequencer, to asleep |
| READY | out | 1 while the array is powered and accesses are taken; changes on CLK's falling edge |

## Timing and power

Clock 50 MHz in every bench; inputs change 0.3 ns after the rising edge through 50 ohm with
100 ps edges; Q drives 10 fF; the supply comes through a package of 2 ohm, 2 nH and 20 pF.

| figure | value | condition | run |
|---|---|---|---|
| read access, clock to Q | 2.40 ns (limit 5 ns) | ss, 1.62 V, 125 C; no figure yet at -40 C | CI run |
| read access | 1.71 ns tt; 1.38 ns ff; 2.08 ns fs | 1.8 V 27 C; 1.98 V 125 C; 1.62 V 125 C | CI run |
| supply current, reads and writes alternating | 103.3 uA (limit 150 uA) | tt, 1.8 V, 27 C, 50 MHz | CI run |
| active header droop (deepest VVDD below VDD) | 50.1 mV tt, 61.8 mV ff, 44.0 mV fs | same pattern | CI run |
| standby current, headers open | 0.132 uA (limit 2 uA) | ff, 1.98 V, 125 C | CI run |
| fast wake to read-ready | 3.55 ns tt, 3.15 ns ff, 3.8 ns fs | from the DC sleep operating point | CI run |
| soft-wake peak current, share of fast wake's | 24.5 % tt, 25.9 % ff, 20.7 % fs (limit 40 %) | through the package | CI run |

![Supply current through the package during a fast and a soft wake at tt](img/wake_tt.png)

The fast wake closes every header finger at once and the package rings to about 3.6 mA; the soft
wake closes the periphery's trickle device and each column's trickle finger at 20 ns, then
fingers 1, 2 and 3 on the next rising edges; its peak, 0.88 mA, comes at finger 1, which also
closes the periphery's main header (24.5 % of the fast wake's). The later spikes are the clock's
edges. Schematic; a copy of the wake bench's run.sp at tt, 1.8 V, 27 C, with a `wrdata` of each
transient's current (it printed the CI run's 24.5 %); plot by `scripts/plot_datasheet.py`.

## Margins (200 fixed-seed mismatch samples a corner, mean - 5 sigma)

| figure | tt | ss | ff | sf | fs | limit | run |
|---|---|---|---|---|---|---|---|
| read SNM at the active VVDD (mV) | 318.5 | 324.5 | 270.7 | 252.9 | 322.8 | >= 50 | CI run |
| write margin (mV) | 644.8 | 510.2 | 753.6 | 644.8 | 428.7 | >= 150 | CI run |
| hold SNM at the clamped VVDD, 1.62 V, -40 C (mV) | 400.3 | 402.2 | 397.7 | 304.8 | 497.1 | >= 80 | CI run |
| hold SNM at the clamped VVDD, 1.62 V, 125 C (mV) | 530.4 | 525.4 | 512.1 | 364.0 | 592.2 | >= 80 | CI run |

![Hold butterfly at the clamped supply, tt, 1.62 V, -40 C](img/hold_butterfly_tt_cold.png)

The hold butterfly at tt, 1.62 V, -40 C, at the clamped VVDD of 1.225 V, mismatch sample 1
(its smaller lobe 453 mV; schematic; hold bench, `signoff sim signoff/suksleep.toml hold
--corner tt --samples 2`; plot by `scripts/plot_datasheet.py`). At -40 C the clamped level rests
on the simulator's gmin (signoff/pending: hold_gmin); the bench takes the lower, safer level.

## Function

Checkerboard, all ones, all zeros and an address-sensitive pattern written to all 64 words and
read back, and a checkerboard kept through sleep with a fast and a soft wake: 0 bits wrong in
every run at tt, ff and fs (CI run). Not yet shown at -40 C (ss and sf): the benches find no DC
sleep operating point of the whole macro there (signoff/pending: cold_sleep_op).

## Not characterised yet

Layout and extraction, the margin-and-yield model and aged read SNM, the macro at -40 C, the
range crossings, and the split of standby current by supply domain: see `signoff/pending`.
