#!/usr/bin/env python3
"""Write ctrl's schematics (cells/dffr.sch, cells/ctrl.sch and their symbols).

ctrl, on the gated periphery supply VDDP (n-wells on VDDP too, DR-16):
  (net names differ from port names in more than case: ngspice folds case)
  registers   A[5:0], D[3:0], WE and GO = CE AND READY, on CLK's rising edge (DR-1), reset
              (all 0) while QEN = 0 (DR-4), so CS, WLEN, RDEN, WEN, SAE and PCH_B rest low in sleep
  CLKD        CLK through six inverters: later than the registers' clock-to-Q, so the decoder
              sees the new row before WLEN opens it (no glitch on the old row)
  TRIP        latch set by RBL falling (the replica column's k cells), cleared while CLKD is low
  WLEN        = CLKD AND GO AND NOT TRIP: the self-timed word-line pulse
  WEN         = WLEN AND WE (DR-7): the write driver only while the word line is open
  SAE         = TRIP AND RD, RD = GO AND NOT WE (DR-3): sense on reads only
  RDEN        = RD: read mux on through a read cycle, off on writes
  PCH_B       = WLEN OR RWL: precharge off from the pulse's start until the far word line is low
  CS[3:0]     = one-hot of A[1:0], AND GO; RA[3:0] = A[5:2]; DI = D; RST_B = QEN (sense amps' DO reset)
Run `python3 scripts/draw_ctrl.py` after editing; the files say they are generated.
"""
from schlib import Schematic, symbol

ME = "scripts/draw_ctrl.py"
P, N = "VDDP", "VSS"
WN, WP = 0.42, 0.84  # minimum inverter: PMOS 2x for equal edges


class Gates:
    """Static CMOS gates as transistors on VDDP, n-wells on VDDP.

    The wells were on VDD (always on): in sleep, with VDDP at 0 V, each PMOS drain's junction
    to that well fed its node while only an off NMOS drained it, so every node sat at a ratio
    of leakages (0.26 to 0.52 V at ss, -40 C) and no sleep operating point was found (DR-16).
    On VDDP every node of ctrl sits at 0 V in sleep."""

    def __init__(self, s):
        self.s = s
        self.n = 0

    def _id(self):
        self.n += 1
        return self.n

    def inv(self, a, y, wn=WN, wp=WP, l=0.15, why="minimum inverter"):
        i = self._id()
        nf = 2 if wp > 5 else 1  # fingers of at most 5 um (the kit's model bins)
        self.s.pmos(f"MP{i}", y, a, P, wp, l, why, b=P, nf=nf)
        self.s.nmos(f"MN{i}", y, a, N, wn, l, why, nf=nf)

    def nand(self, ins, y, why="NAND"):
        i = self._id()
        k = len(ins)
        for j, a in enumerate(ins):
            self.s.pmos(f"MP{i}_{j}", y, a, P, WP, 0.15, f"{why}: parallel pull-up", b=P)
        mid = [y] + [f"n{i}_{j}" for j in range(k - 1)] + [N]
        for j, a in enumerate(ins):
            self.s.nmos(f"MN{i}_{j}", mid[j], a, mid[j + 1], WN * k, 0.15, f"{why}: {k} in series, {k}x wide")

    def nor(self, ins, y, why="NOR"):
        i = self._id()
        k = len(ins)
        mid = [P] + [f"p{i}_{j}" for j in range(k - 1)] + [y]
        for j, a in enumerate(ins):
            self.s.pmos(f"MP{i}_{j}", mid[j + 1], a, mid[j], WP * k, 0.15, f"{why}: {k} in series, {k}x wide", b=P)
        for j, a in enumerate(ins):
            self.s.nmos(f"MN{i}_{j}", y, a, N, WN, 0.15, f"{why}: parallel pull-down")

    def tg(self, a, y, on, on_b, why):
        i = self._id()
        self.s.nmos(f"MT{i}n", y, on, a, WN, 0.15, why)
        self.s.pmos(f"MT{i}p", y, on_b, a, WN, 0.15, why, b=P)


def dffr():
    pins = [("D", "in"), ("CLK", "in"), ("RST_B", "in"), ("Q", "out"), ("VDDP", "inout"), ("VDD", "inout"),
            ("VSS", "inout")]
    symbol("dffr", pins, ME)
    s = Schematic("dffr", ME, "Static master-slave D flop, rising edge, asynchronous reset to Q = 0 while RST_B = 0; "
                  "transmission gates, all minimum size (one load per input).")
    for p, d in pins:
        s.port(p, {"in": "ipin", "out": "opin"}.get(d, "iopin"))
    G = Gates(s)
    G.inv("CLK", "ck_b", why="local clock inverse")
    G.inv("ck_b", "ck", why="local clock")
    G.inv("RST_B", "rst", why="reset for the slave NOR")
    G.tg("D", "m", "ck_b", "ck", "master input gate, open while CLK is low")
    G.nand(["m", "RST_B"], "mb", why="master latch, forced high by reset")
    G.inv("mb", "mf", wn=0.42, wp=0.42, l=0.3, why="weak master feedback, overridden by the input gate")
    G.tg("mf", "m", "ck", "ck_b", "master feedback gate, closed while CLK is high")
    G.tg("mb", "s", "ck", "ck_b", "slave input gate, open while CLK is high")
    G.nor(["s", "rst"], "Q", why="slave: Q = not s, forced low by reset")
    G.inv("Q", "sf", wn=0.42, wp=0.42, l=0.3, why="weak slave feedback")
    G.tg("sf", "s", "ck_b", "ck", "slave feedback gate, closed while CLK is low")
    s.write()


def ctrl():
    pins = [("CLK", "in"), ("CE", "in"), ("WE", "in"), ("A[5:0]", "in"), ("D[3:0]", "in"), ("READY", "in"),
            ("QEN", "in"), ("RBL", "in"), ("RWL", "in"), ("RA[3:0]", "out"), ("WLEN", "out"), ("PCH_B", "out"),
            ("SAE", "out"), ("CS[3:0]", "out"), ("RDEN", "out"), ("WEN", "out"), ("DI[3:0]", "out"),
            ("RST_B", "out"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")]
    symbol("ctrl", pins, ME)
    s = Schematic("ctrl", ME, "Registers and the self-timed access pulse; the logic is in scripts/draw_ctrl.py's header.")
    for p, d in pins:
        s.port(p, {"in": "ipin", "out": "opin"}.get(d, "iopin"))
    G = Gates(s)
    # reset from QEN, buffered once for the 12 registers and the sense amps
    G.inv("QEN", "qen_b", why="reset buffer")
    G.inv("qen_b", "rstb", wn=0.84, wp=1.68, why="drives 12 register resets")
    G.inv("qen_b", "RST_B", wn=0.84, wp=1.68, why="sense amps' DO reset, 4 loads and wire")
    # clock buffer for 12 registers (about 12 x 2 gates)
    G.inv("CLK", "clk_b", wn=0.84, wp=1.68, why="clock buffer, first stage")
    G.inv("clk_b", "clki", wn=1.68, wp=3.36, why="clock buffer into 12 registers' clock inverters")
    # GO = CE AND READY
    G.nand(["CE", "READY"], "go_d_b", why="access taken only while READY = 1")
    G.inv("go_d_b", "go_d", why="GO register input")
    regs = [("go_d", "go")] + [("WE", "we_q")] + [(f"A[{k}]", f"a{k}") for k in range(6)] + \
           [(f"D[{k}]", f"DI[{k}]") for k in range(4)]
    for k, (d, q) in enumerate(regs):
        s.inst(f"xr{k}", "dffr", {"D": d, "CLK": "clki", "RST_B": "rstb", "Q": q, "VDDP": P, "VDD": "VDD", "VSS": N},
               f"register of {d}")
    for k in range(4):
        G.inv(f"a{k + 2}", f"ra_b{k}", why="row address buffer")
        G.inv(f"ra_b{k}", f"RA[{k}]", wn=0.84, wp=1.68, why="drives a predecoder's inputs")
    # CLKD: six inverters, slower than a register's clock-to-Q
    prev = "clki"
    for k in range(6):
        nxt = "clkd" if k == 5 else f"cd{k}"
        G.inv(prev, nxt, l=0.3 if k < 5 else 0.15, why="delay stage, L 0.3 for about 80 ps at tt" if k < 5 else "delay output")
        prev = nxt
    # TRIP latch: trip = NAND(RBL, trip_b), trip_b = NAND(trip, clkd)
    G.nand(["RBL", "trip_b"], "trip", why="replica receiver and latch: sets when RBL falls through VDDP / 2")
    G.nand(["trip", "clkd"], "trip_b", why="latch, cleared while CLKD is low")
    # WLEN = CLKD AND GO AND NOT TRIP (trip_b is NOT TRIP only while CLKD is high: gate with clkd too)
    G.nand(["clkd", "go", "trip_b"], "wlen_b", why="pulse start at CLKD, end at TRIP")
    G.inv("wlen_b", "WLEN", wn=0.84, wp=1.68, why="drives the decoder's predecoder and PCH_B's gate")
    # WEN = WLEN AND WE
    G.nand(["WLEN", "we_q"], "wen_b", why="write only while WLEN is on (DR-7)")
    G.inv("wen_b", "WEN", wn=0.84, wp=1.68, why="4 muxes' write-select gates and wire")
    # RD = GO AND NOT WE
    G.inv("we_q", "we_b", why="read select")
    G.nand(["go", "we_b"], "rd_b", why="read cycle")
    G.inv("rd_b", "RDEN", wn=0.84, wp=1.68, why="4 muxes' read-select gates and wire")
    # SAE = TRIP AND RD (trip qualified by clkd)
    G.nand(["trip", "clkd", "RDEN"], "sae_b", why="sense on reads only, after the replica trips (DR-3)")
    G.inv("sae_b", "sae_1", wn=0.84, wp=1.68, why="SAE taper 1")
    G.inv("sae_1", "sae_2", wn=1.68, wp=3.36, why="SAE taper 2")
    G.inv("sae_2", "SAE", wn=3, wp=6, why="4 sense amps (each 3.4 um of gate: five 0.42 um resets and its 0.84/0.42 footer-delay inverter) and wire: an edge near 100 ps, so that every amp's resets let go together")
    # PCH_B = WLEN OR RWL
    G.nor(["WLEN", "RWL"], "pch", why="precharge on only when the pulse is over and the far word line is low")
    G.inv("pch", "pch_i", wn=0.84, wp=1.68, why="pre-driver, taper 1")
    G.inv("pch_i", "pch_ii", wn=1.68, wp=3.36, why="pre-driver, taper 2")
    G.inv("pch_ii", "PCH_B", wn=4, wp=8, why="drives 17 precharge cells and 4 sense-line precharges, about 200 fF, in about 150 ps")
    # CS[c] = GO AND (A[1:0] == c)
    G.inv("a0", "a0_b", why="column address inverse")
    G.inv("a1", "a1_b", why="column address inverse")
    for c in range(4):
        b0 = "a0" if c & 1 else "a0_b"
        b1 = "a1" if c & 2 else "a1_b"
        G.nand(["go", b1, b0], f"cs_b{c}", why=f"column {c} select")
        G.inv(f"cs_b{c}", f"CS[{c}]", wn=0.84, wp=1.68, why="4 muxes' select gates and wire")
    s.write()


if __name__ == "__main__":
    dffr()
    ctrl()
