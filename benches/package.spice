* package: the supply path from the bench's source to the die, one R-L-C section.
*   R = 2 ohm, L = 2 nH, C = 20 pF: Q = sqrt(L/C)/R = sqrt(100)/2 = 5, f0 = 1/(2 pi sqrt(LC)) = 0.80 GHz.
* Nodes: vsrc (the bench's source), vdd (the die's supply, the macro's VDD pin), 0 (VSS).
* The inductor's branch current i(lpkg) is the supply current through the package.
Rpkg vsrc npkg 2
Lpkg npkg vdd 2n
Cpkg vdd 0 20p
