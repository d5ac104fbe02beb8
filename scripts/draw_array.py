#!/usr/bin/env python3
"""Write the array's schematics (cells/*.sch, *.sym): precharge, header, clamp, col_tile,
replica_cell and replica_col. The bit cell (cells/bitcell.sch) is drawn by hand.

Run `python3 scripts/draw_array.py` after editing a size here; the files say they are generated.
"""
from schlib import Schematic, symbol

ME = "scripts/draw_array.py"


def precharge():
    symbol("precharge", [("BL", "inout"), ("BLB", "inout"), ("PCH_B", "in"), ("VVDD", "inout"),
                         ("VDD", "inout")], ME)
    s = Schematic("precharge", ME, "Bit-line precharge to the column's VVDD and equaliser, on while PCH_B is low.")
    for p, d in (("BL", "iopin"), ("BLB", "iopin"), ("PCH_B", "ipin"), ("VVDD", "iopin"), ("VDD", "iopin")):
        s.port(p, d)
    s.pmos("MPL", "BL", "PCH_B", "VVDD", 0.42, 1,
           "long L: recharge current about 20 uA spreads a write's 36 fC over 2 ns (DR-13); tau about 0.7 ns on 20 fF")
    s.pmos("MPR", "BLB", "PCH_B", "VVDD", 0.42, 1, "matched to MPL")
    s.pmos("MEQ", "BL", "PCH_B", "BLB", 0.42, 0.5, "equaliser: brings the pair within a few mV of each other")
    s.write()


def header():
    symbol("header", [("VDD", "inout"), ("VVDD", "inout"), ("EN_B[3:0]", "in")], ME)
    s = Schematic("header", ME, "Column header: finger 0 a long-L trickle finger (DR-11), fingers 1-3 the rest.")
    for p, d in (("VDD", "iopin"), ("VVDD", "iopin"), ("EN_B[3:0]", "ipin")):
        s.port(p, d)
    s.pmos("MH0", "VVDD", "EN_B[0]", "VDD", 0.42, 2,
           "trickle finger: W/L 0.21, 1/48 of fingers 1-3; about 5 uA at tt, charging the column over several ns (soft-wake peak)")
    for k in (1, 2, 3):
        s.pmos(f"MH{k}", "VVDD", f"EN_B[{k}]", "VDD", 0.6, 0.18,
               "one of three equal fingers, 1.8 um in all: VVDD within 20 mV at a WL's rise (DR-13); L 0.18 cuts off-leakage")
    s.write()


def clamp():
    symbol("clamp", [("VDD", "inout"), ("VVDD", "inout")], ME)
    s = Schematic("clamp", ME, "Retention clamp: diode-connected PMOS, gate = drain = VVDD, source and well VDD.")
    s.port("VDD", "iopin")
    s.port("VVDD", "iopin")
    s.pmos("MCL", "VVDD", "VVDD", "VDD", 0.84, 0.3,
           "holds VVDD near VDD - |Vtp| while 16 cells leak about 50 nA at ff, 125 C; L 0.3 for less spread of Vt")
    s.write()


def col_tile():
    symbol("col_tile", [("BL", "inout"), ("BLB", "inout"), ("WL[15:0]", "in"), ("PCH_B", "in"),
                        ("EN_B[3:0]", "in"), ("VDD", "inout"), ("VSS", "inout")], ME)
    s = Schematic("col_tile", ME, "One column: 16 bit cells, precharge, header and clamp on the column's own VVDD.")
    for p, d in (("BL", "iopin"), ("BLB", "iopin"), ("WL[15:0]", "ipin"), ("PCH_B", "ipin"),
                 ("EN_B[3:0]", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")):
        s.port(p, d)
    s.inst("xc[15:0]", "bitcell", {"BL": "BL", "BLB": "BLB", "WL": "WL[15:0]", "VVDD": "VVDD", "VDD": "VDD",
                                   "VSS": "VSS"}, "16 cells, each its own instance (own mismatch draw)")
    s.inst("xpch", "precharge", {"BL": "BL", "BLB": "BLB", "PCH_B": "PCH_B", "VVDD": "VVDD", "VDD": "VDD"})
    s.inst("xhdr", "header", {"VDD": "VDD", "VVDD": "VVDD", "EN_B[3:0]": "EN_B[3:0]"})
    s.inst("xclamp", "clamp", {"VDD": "VDD", "VVDD": "VVDD"})
    s.wire_cap("Cw_bl", "BL", "6f", "bit line, metal 2 over 16 cells, about 45 um")
    s.wire_cap("Cw_blb", "BLB", "6f", "bit line, metal 2 over 16 cells, about 45 um")
    s.wire_cap("Cw_vvdd", "VVDD", "8f", "the column's virtual supply rail, about 50 um of metal 1")
    s.write()


def replica_cell():
    symbol("replica_cell", [("RBL", "inout"), ("RBLB", "inout"), ("WL", "in"), ("VVDD", "inout"),
                            ("VDD", "inout"), ("VSS", "inout")], ME)
    s = Schematic("replica_cell", ME, "A bit cell with QB tied to VVDD, so Q holds 0 and the cell discharges RBL when WL rises.")
    for p, d in (("RBL", "iopin"), ("RBLB", "iopin"), ("WL", "ipin"), ("VVDD", "iopin"), ("VDD", "iopin"),
                 ("VSS", "iopin")):
        s.port(p, d)
    s.nmos("MPG1", "RBL", "WL", "Q", 0.42, 0.3, "as the bit cell's pass gate: the replica's read current tracks the array's")
    s.nmos("MPD1", "Q", "VVDD", "VSS", 0.84, 0.3, "as the bit cell's pull-down, gate tied to VVDD (storage tied)")
    s.pmos("MPU1", "Q", "VVDD", "VVDD", 0.42, 0.3, "as the bit cell's pull-up, held off: same junctions on Q")
    s.nmos("MPG2", "RBLB", "WL", "VVDD", 0.42, 0.3, "as the bit cell's other pass gate, onto the tied QB")
    s.nmos("MPD2", "VVDD", "Q", "VSS", 0.84, 0.3, "as the other pull-down; gate on Q = 0, off")
    s.pmos("MPU2", "VVDD", "Q", "VVDD", 0.42, 0.3, "as the other pull-up; shorted by the tie")
    s.write()


K = 4  # replica cells on RWL


def replica_col():
    symbol("replica_col", [("RBL", "inout"), ("RWL", "in"), ("WL[15:0]", "in"), ("PCH_B", "in"),
                           ("EN_B[3:0]", "in"), ("VDD", "inout"), ("VSS", "inout")], ME)
    s = Schematic("replica_col", ME,
                  f"Replica column at the far end of the word lines: {K} replica cells on RWL discharge RBL about {K} times faster "
                  "than a cell discharges its bit line, so RBL trips ctrl's receiver when the far BL pair has about 0.9 V / "
                  f"{K}; the other {16 - K} replica cells have WL on VSS. WL[15:0] pass through the tile (their wire load is in the top).")
    for p, d in (("RBL", "iopin"), ("RWL", "ipin"), ("WL[15:0]", "ipin"), ("PCH_B", "ipin"), ("EN_B[3:0]", "ipin"),
                 ("VDD", "iopin"), ("VSS", "iopin")):
        s.port(p, d)
    s.inst(f"xr[{K - 1}:0]", "replica_cell", {"RBL": "RBL", "RBLB": "RBLB", "WL": "RWL", "VVDD": "VVDD",
                                              "VDD": "VDD", "VSS": "VSS"}, f"k = {K}: RBL's fall rate is k cells' current")
    s.inst(f"xd[{15 - K}:0]", "replica_cell", {"RBL": "RBL", "RBLB": "RBLB", "WL": "VSS", "VVDD": "VVDD",
                                               "VDD": "VDD", "VSS": "VSS"}, "dummies: same junctions and leakage on RBL as a column")
    s.inst("xpch", "precharge", {"BL": "RBL", "BLB": "RBLB", "PCH_B": "PCH_B", "VVDD": "VVDD", "VDD": "VDD"})
    s.inst("xhdr", "header", {"VDD": "VDD", "VVDD": "VVDD", "EN_B[3:0]": "EN_B[3:0]"})
    s.inst("xclamp", "clamp", {"VDD": "VDD", "VVDD": "VVDD"})
    s.wire_cap("Cw_rbl", "RBL", "6f", "replica bit line, as a column's")
    s.wire_cap("Cw_rblb", "RBLB", "6f", "replica bit line bar, as a column's")
    s.wire_cap("Cw_vvdd", "VVDD", "8f", "the replica's virtual supply rail")
    s.write()


if __name__ == "__main__":
    for draw in (precharge, header, clamp, col_tile, replica_cell, replica_col):
        draw()
