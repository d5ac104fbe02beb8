#!/usr/bin/env python3
"""Write cells/suksleep.sch, the macro's top level, from the connection table below.

The top is pure wiring: every instance's pins are joined by net labels placed on the pin
coordinates read from each block's symbol (cells/NAME.sym), so the schematic opens in xschem
with every connection visible as a label. Edit the table here, then run
`python3 scripts/place_top.py`; the schematic says in its header that it is generated.
"""
import sys
from pathlib import Path

from schlib import sym_pins as pins

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# Ports of the macro, in order (the architecture's pins).
PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CLK", "ipin"), ("CE", "ipin"), ("WE", "ipin"),
         ("A[5:0]", "ipin"), ("D[3:0]", "ipin"), ("SLEEP", "ipin"), ("FAST", "ipin"),
         ("RST_N", "ipin"), ("Q[3:0]", "opin"), ("READY", "opin")]

# (instance, symbol, {pin: net}). A vector instance (name[3:0]) takes sliced buses.
INSTANCES = [
    ("xwake", "wake_seq", {"CLK": "CLK", "RST_N": "RST_N", "SLEEP": "SLEEP", "FAST": "FAST",
                           "EN[3:0]": "EN[3:0]", "ENP": "ENP", "READY": "READY", "QEN": "QEN",
                           "VDD": "VDD", "VSS": "VSS"}),
    ("xhdrdrv", "hdr_drv", {"EN[3:0]": "EN[3:0]", "ENP": "ENP", "QEN": "QEN", "EN_B[3:0]": "EN_B[3:0]",
                            "ENP_B": "ENP_B", "QEN_B": "QEN_B", "VDD": "VDD", "VSS": "VSS"}),
    ("xphdr", "per_hdr", {"VDD": "VDD", "VDDP": "VDDP", "ENP_B": "ENP_B", "EN1_B": "EN_B[1]"}),
    ("xiso", "iso", {"QEN": "QEN", "QEN_B": "QEN_B", "DO[3:0]": "DO[3:0]", "Q[3:0]": "Q[3:0]",
                     "WL[15:0]": "WL[15:0]", "RWL": "RWL", "PCH_B": "PCH_B", "CS[3:0]": "CS[3:0]",
                     "VDD": "VDD", "VSS": "VSS"}),
    ("xctrl", "ctrl", {"CLK": "CLK", "CE": "CE", "WE": "WE", "A[5:0]": "A[5:0]", "D[3:0]": "D[3:0]",
                       "READY": "READY", "QEN": "QEN", "RBL": "RBL", "RWL": "RWL", "RA[3:0]": "RA[3:0]",
                       "WLEN": "WLEN", "PCH_B": "PCH_B", "SAE": "SAE", "CS[3:0]": "CS[3:0]",
                       "RDEN": "RDEN", "WEN": "WEN", "DI[3:0]": "DI[3:0]", "RST_B": "RST_B",
                       "VDDP": "VDDP", "VDD": "VDD", "VSS": "VSS"}),
    ("xdec", "row_decoder", {"RA[3:0]": "RA[3:0]", "WLEN": "WLEN", "WL[15:0]": "WL[15:0]",
                             "RWL": "RWL", "VDDP": "VDDP", "VSS": "VSS"}),
    # Column c of bit i is 4*i + c: colmux xmux[i] takes BL[4i+3:4i].
    ("xcol[15:0]", "col_tile", {"BL": "BL[15:0]", "BLB": "BLB[15:0]", "WL[15:0]": "WL[15:0]",
                                "PCH_B": "PCH_B", "EN_B[3:0]": "EN_B[3:0]", "VDD": "VDD", "VSS": "VSS"}),
    # The replica sits at the far end of the word lines, beyond column 15.
    ("xrep", "replica_col", {"RBL": "RBL", "RWL": "RWL", "WL[15:0]": "WL[15:0]", "PCH_B": "PCH_B",
                             "EN_B[3:0]": "EN_B[3:0]", "VDD": "VDD", "VSS": "VSS"}),
    ("xmux[3:0]", "colmux_wd", {"BL[3:0]": "BL[15:0]", "BLB[3:0]": "BLB[15:0]", "CS[3:0]": "CS[3:0]",
                                "RDEN": "RDEN", "WEN": "WEN", "D": "DI[3:0]", "PCH_B": "PCH_B",
                                "SBL": "SBL[3:0]", "SBLB": "SBLB[3:0]", "VDDP": "VDDP", "VDD": "VDD",
                                "VSS": "VSS"}),
    ("xsa[3:0]", "sense_amp", {"SBL": "SBL[3:0]", "SBLB": "SBLB[3:0]", "SAE": "SAE", "RST_B": "RST_B",
                               "DO": "DO[3:0]", "VDDP": "VDDP", "VSS": "VSS"}),
    # Always-on pull-downs of VDDP and the sense lines, on ENP_B (high while the periphery
    # header is open): the gated periphery's DC level in sleep (DR-16).
    ("xhold", "sleep_hold", {"SLP": "ENP_B", "VDDP": "VDDP", "SBL[3:0]": "SBL[3:0]",
                             "SBLB[3:0]": "SBLB[3:0]", "VSS": "VSS"}),
]

# Estimated wire loads (fF), to be removed as the blocks are drawn: (name, net, value, reason).
WIRES = [
    ("Cw_wl[15:0]", "WL[15:0]", "15f", "word line across 17 columns, about 50 um of poly and metal 1"),
    ("Cw_rwl", "RWL", "15f", "dummy word line, routed as long as a word line"),
    ("Cw_pchb", "PCH_B", "15f", "precharge line across 17 columns and 4 muxes, about 70 um"),
    ("Cw_enb[3:0]", "EN_B[3:0]", "20f", "header finger line across 17 columns"),
    ("Cw_enpb", "ENP_B", "5f", "periphery header gate line"),
    ("Cw_cs[3:0]", "CS[3:0]", "10f", "column select across 4 muxes, about 50 um"),
    ("Cw_do[3:0]", "DO[3:0]", "3f", "sense amp to isolation gate"),
    ("Cw_qen", "QEN", "5f", "sequencer to isolation"),
    ("Cw_qenb", "QEN_B", "10f", "clamp gate line along the decoder and muxes"),
    ("Cw_wlen", "WLEN", "5f", "ctrl to decoder"),
    ("Cw_sae", "SAE", "8f", "sense enable across 4 sense amps"),
    # The bit lines' loads were in col_tile and replica_col until they were drawn: LVS takes no
    # ideal element in a drawn block's schematic, so they wait here for the extracted tiles.
    ("Cw_bl[15:0]", "BL[15:0]", "6f", "bit line, metal 2 over 16 cells, about 52 um (the drawn figure: docs/notes-layout.md)"),
    ("Cw_blb[15:0]", "BLB[15:0]", "6f", "bit line bar, metal 2 over 16 cells, about 52 um"),
    ("Cw_rbl", "RBL", "6f", "replica bit line, as a column's"),
]


def number(value):
    return f"{value:g}"


def main():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {suksleep: the macro's top level. Generated by scripts/place_top.py from its connection table; edit the table there.} -400 -700 0 0 0.4 0.4 {}"]
    label = 0
    for index, (name, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    for index, (inst, symbol, nets) in enumerate(INSTANCES):
        x0, y0 = (index % 4) * 700, (index // 4) * 700
        lines.append(f"C {{{symbol}.sym}} {x0} {y0} 0 0 {{name={inst}}}")
        seen = set()
        for pin, x, y in pins(symbol):
            if pin not in nets:
                sys.exit(f"{inst} ({symbol}): pin {pin} has no net in the table")
            seen.add(pin)
            label += 1
            lines.append(f"C {{lab_pin.sym}} {number(x0 + x)} {number(y0 + y)} 0 {0 if x < 0 else 1} "
                         f"{{name=l{label} lab={nets[pin]}}}")
        if extra := set(nets) - seen:
            sys.exit(f"{inst} ({symbol}): the table names pins that the symbol lacks: {sorted(extra)}")
    for index, (name, net, value, why) in enumerate(WIRES):
        x0, y0 = index * 200, 2400
        lines.append(f"T {{wire load, estimated; removed once drawn: {why}}} {x0} {y0 + 60} 0 0 0.15 0.15 {{}}")
        lines.append(f"C {{capa.sym}} {x0} {y0} 0 0 {{name={name} value={value} m=1}}")
        label += 2
        lines.append(f"C {{lab_pin.sym}} {x0} {y0 - 30} 0 0 {{name=l{label - 1} lab={net}}}")
        lines.append(f"C {{lab_pin.sym}} {x0} {y0 + 30} 0 0 {{name=l{label} lab=VSS}}")
    (CELLS / "suksleep.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
