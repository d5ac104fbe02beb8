Design review: cases that held
==============================

Cases from a second review of the plan, each checked against the built macro; the run that
shows it, and what changed.

Read on the SLEEP edge
----------------------

A read accepted on the rising edge that sees SLEEP = 1 must still be on Q at the next rising
edge, which a synchronous user samples. READY falls on the falling edge between, so Q may not
be isolated by READY. The sequencer has a second output, QEN, a copy of READY that falls only
at the rising edge that opens the headers and rises with READY; QEN drives the Q isolation
(iso) and, through ctrl, the sense amplifiers' DO reset. Function pattern 4 reads word 5 on a
SLEEP edge and samples Q 0.25 ns before the next rising edge. The word read there is 1010 and
the word read before it 0110, so a read lost to an early QEN (Q at 0000) or never made (Q
still 0110) reads wrong. With QEN following READY, pattern 4 at tt read word 5 as 0000
(docs/design-notes.md).

Read mux in sleep
-----------------

In sleep the bit lines sit at the clamped VVDD and VDDP collapses, so a PMOS read mux whose
gate driver ran on VDDP would conduct from the bit lines into the sense-line precharge and
bypass the periphery header. colmux_wd has a VDD port: the read-select and write-select gates
run on VDD with CS at the bottom of each stack, and iso clamps CS low in sleep, so the mux
gates sit at VDD and the write-pass gates at 0 whatever RDEN, WEN and D float to. The
colmux_wd bench draws 0.0044 nA from the bit lines in sleep at tt and 0.66 nA at ff, 125 C.
The hold bench loads its column tile with a sleeping colmux_wd.

Soft wake from the clamped supply
---------------------------------

A soft wake started right after a transient sleep begins with VVDD still near VDD and proves
nothing about retention behind the trickle finger. Function pattern 4 runs a second transient
from the DC sleep operating point with its address pattern stored, soft-wakes, and reads all
64 words.

Swapped data bits and aliased addresses
---------------------------------------

Checkerboard, all ones and all zeros cannot tell DO[0] from DO[2], nor row 1 from row 3.
Function pattern 4 starts from a DC sleep operating point in which word A holds
A[5:2] xor A[1:0] xor 1010 (benches/sleep_address.spice), so the 16 rows of each column
address hold 16 different words, the 4 columns of each row 4 different words, and every pair
of bits differs in half the words. Its 128 reads after the two wakes therefore check the read
path's row and column decoding and bit order at every corner (rows function_all and
function_address). Its SLEEP-edge write puts 0110 over word 9's 1001 and is read back, with
words 8 and 10 beside it. At block level, the row decoder selects exactly one word line for
each row address (row_decoder_one_hot), and ctrl registers A[5:2] and D bit for bit
(ctrl_registers), selects exactly one CS for each column address (ctrl_cs_one_hot) and, through
the column muxes, writes exactly the addressed column of each bit (ctrl_write_column), each at
every corner.
