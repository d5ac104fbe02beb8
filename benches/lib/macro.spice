* The macro in its bench: supply through the package, inputs from the bench's own supply
* through 50 ohm with 100 ps edges, Q into 10 fF. Included by every macro bench after the
* netlists; the control scripts benches/lib/drive.ngs and readback.ngs drive and read it.
* Nodes: vsrc the bench's source, vdd the die supply; inputs clk ce we a5..a0 d3..d0 sleep fast
* rst_n; outputs q3..q0 ready.

Vsup vsrc 0 {vdd}

* the macro; pins: VDD VSS CLK CE WE A[5:0] D[3:0] SLEEP FAST RST_N Q[3:0] READY
xdut vdd 0 clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 sleep fast rst_n q3 q2 q1 q0 ready suksleep

* clock: 50 MHz, 100 ps edges, rising 50% crossings at tc(n) = 20 ns * (n + 1)
Vclk clks 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 9.9n 20n)
Rclk clks clk 50
* the other inputs: piecewise-linear, written by the control section below
Vce ces 0 PWL(0 0 1n 0)
Rce ces ce 50
Vwe wes 0 PWL(0 0 1n 0)
Rwe wes we 50
Va5 a5s 0 PWL(0 0 1n 0)
Ra5 a5s a5 50
Va4 a4s 0 PWL(0 0 1n 0)
Ra4 a4s a4 50
Va3 a3s 0 PWL(0 0 1n 0)
Ra3 a3s a3 50
Va2 a2s 0 PWL(0 0 1n 0)
Ra2 a2s a2 50
Va1 a1s 0 PWL(0 0 1n 0)
Ra1 a1s a1 50
Va0 a0s 0 PWL(0 0 1n 0)
Ra0 a0s a0 50
Vd3 d3s 0 PWL(0 0 1n 0)
Rd3 d3s d3 50
Vd2 d2s 0 PWL(0 0 1n 0)
Rd2 d2s d2 50
Vd1 d1s 0 PWL(0 0 1n 0)
Rd1 d1s d1 50
Vd0 d0s 0 PWL(0 0 1n 0)
Rd0 d0s d0 50
Vsl sls 0 PWL(0 {vdd} 1n {vdd})
Rsl sls sleep 50
Vfa fas 0 PWL(0 0 1n 0)
Rfa fas fast 50
* reset: held low through the operating point, released at 5 ns
Vrst rsts 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rsts rst_n 50
Cq3 q3 0 10f
Cq2 q2 0 10f
Cq1 q1 0 10f
Cq0 q0 0 10f
Crdy ready 0 10f

