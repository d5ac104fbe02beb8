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
SLEEP edge and samples Q 0.25 ns before the next rising edge.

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
from the DC sleep operating point with the checkerboard stored, soft-wakes, and reads all 64
words.

Swapped data bits
-----------------

Checkerboard, all ones and all zeros cannot tell DO[0] from DO[2]. Function pattern 5 writes
D = A[3:0] xor {0,0,A[5:4]} to all 64 words and reads them back; the project row
function_address holds it at tt with no bit wrong.
