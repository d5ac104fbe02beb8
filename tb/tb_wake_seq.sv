`timescale 1ns / 1ps
// tb_wake_seq: self-checking bench of rtl/wake_seq.sv against tb/wake_seq_model.sv.
// Directed cases (reset, fast wake, entry, soft wake, an abort at each stage, clock stopped
// after the second edge, reset mid-wake), each also held to the protocol's literal levels,
// then a fixed-seed random run of SLEEP, FAST, RST_N and clock stops. Every output is
// compared with the model four times a cycle (just after and just before each clock edge)
// and every 10 ns while the clock is stopped. Prints failures, samples and unknown_outputs
// (X or Z on any output from the first reset on: in Verilator, a two-state simulator, always 0).
module tb_wake_seq;
  localparam int RANDOM_CYCLES = 6000;  // clock: 20 ns (50 MHz), as in every bench of the macro

  logic clk = 1'b0, rst_n = 1'b1, sleep = 1'b1, fast = 1'b0;
  logic [3:0] en, en_m;
  logic enp, ready, qen, enp_m, ready_m, qen_m;
  bit   armed = 0;                        // unknown outputs count from the first reset on

  int failures = 0, samples = 0, unknown = 0;
  int seed = 20260401;                    // fixed seed

  wake_seq       dut (.clk, .rst_n, .sleep, .fast, .en, .enp, .ready, .qen);
  wake_seq_model ref_model (.clk, .rst_n, .sleep, .fast, .en(en_m), .enp(enp_m), .ready(ready_m), .qen(qen_m));

  // Compare every output with the model.
  task automatic check(input string where);
    samples++;
    if (armed && ((^{en, enp, ready, qen}) === 1'bx)) begin
      unknown++;
      if (unknown <= 10) $display("UNKNOWN at %0t (%s): en=%b enp=%b ready=%b qen=%b", $time, where, en, enp, ready, qen);
    end
    if ({en, enp, ready, qen} !== {en_m, enp_m, ready_m, qen_m}) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH at %0t (%s): rtl en=%b enp=%b ready=%b qen=%b, model en=%b enp=%b ready=%b qen=%b",
                 $time, where, en, enp, ready, qen, en_m, enp_m, ready_m, qen_m);
    end
  endtask

  // Hold the outputs to the protocol's own levels in the directed cases.
  task automatic expect_levels(input logic [3:0] e, input logic p, input logic r, input logic q, input string what);
    samples++;
    if ({en, enp, ready, qen} !== {e, p, r, q}) begin
      failures++;
      $display("PROTOCOL at %0t (%s): en=%b enp=%b ready=%b qen=%b, expected en=%b enp=%b ready=%b qen=%b",
               $time, what, en, enp, ready, qen, e, p, r, q);
    end
  endtask

  // The clock is built from two steps. low(s, f): from 2 ns after a rising edge, set the
  // inputs (as the master does, well before the next edge), fall at T/2, and stop just
  // before the next rising edge. rise(): the rising edge, to 2 ns after it. cycle(s, f) is
  // one of each: the rising edge of that cycle sees SLEEP = s, FAST = f. Outputs are checked
  // just after and just before each edge.
  task automatic low(input logic s, input logic f);
    sleep = s; fast = f;
    #7 check("before fall");
    #1 clk = 1'b0;
    #1 check("after fall");
    #8 check("before rise");
    #1;
  endtask
  task automatic rise;
    clk = 1'b1;
    #1 check("after rise");
    #1;
  endtask
  task automatic cycle(input logic s, input logic f);
    low(s, f);
    rise();
  endtask

  // After low(): the clock stopped low for n cycles, outputs checked every 10 ns.
  task automatic stopped(input int n);
    repeat (2 * n) begin
      #9 check("clock stopped");
      #1;
    end
  endtask

  // After low(): an asynchronous reset pulse with the clock low, between edges.
  task automatic reset_pulse;
    #3 rst_n = 1'b0;
    armed = 1;
    #1 check("in reset");
    #2 rst_n = 1'b1;
    #1 check("reset released");
    #3;
  endtask

  int r, n;
  initial begin
    // ---- reset with the clock not yet running: outputs known and asleep
    #5 rst_n = 1'b0;
    armed = 1;
    #1 check("reset before the first clock");
    expect_levels(4'b0000, 0, 0, 0, "asleep in reset");
    #4 rst_n = 1'b1;
    #1 check("after reset, before the first clock");
    expect_levels(4'b0000, 0, 0, 0, "asleep after reset");
    sleep = 1'b0; fast = 1'b1;
    #5;

    // ---- fast wake: all headers at the edge, READY and QEN at the next falling edge
    rise();
    expect_levels(4'b1111, 1, 0, 0, "fast wake: headers at the edge");
    low(1'b0, 1'b0);                      // FAST no longer read
    expect_levels(4'b1111, 1, 1, 1, "fast wake: READY at the falling edge");
    rise();
    cycle(1'b0, 1'b0);

    // ---- entry: the edge that sees SLEEP keeps the headers; READY falls at the falling
    //      edge; QEN and the headers at the next rising edge; clock stopped after the second
    low(1'b1, 1'b0);
    rise();
    expect_levels(4'b1111, 1, 1, 1, "entry: headers closed after the SLEEP edge");
    low(1'b1, 1'b0);
    expect_levels(4'b1111, 1, 0, 1, "entry: READY low, QEN still high");
    rise();
    expect_levels(4'b0000, 0, 0, 0, "entry: headers open at the next edge");
    cycle(1'b1, 1'b0);                    // the second rising edge after the SLEEP edge
    low(1'b1, 1'b0);
    stopped(50);
    expect_levels(4'b0000, 0, 0, 0, "asleep with the clock stopped");
    rise();

    // ---- clock stopped from the second edge after SLEEP (only the first one comes)
    cycle(1'b0, 1'b1);                    // fast wake
    cycle(1'b0, 1'b1);                    // awake
    cycle(1'b1, 1'b1);                    // the SLEEP edge: entering
    cycle(1'b1, 1'b1);                    // headers open
    low(1'b1, 1'b1);
    stopped(20);
    expect_levels(4'b0000, 0, 0, 0, "asleep, clock stopped after the first edge after SLEEP");
    rise();

    // ---- SLEEP back to 0 at the edge after the SLEEP edge: that edge still opens headers
    cycle(1'b0, 1'b1); cycle(1'b0, 1'b1); cycle(1'b1, 1'b1);
    cycle(1'b0, 1'b1);
    expect_levels(4'b0000, 0, 0, 0, "entry completes although SLEEP fell");
    cycle(1'b1, 1'b0);
    expect_levels(4'b0000, 0, 0, 0, "asleep");

    // ---- soft wake: ENP and the trickle finger, then one finger an edge, READY after the last
    cycle(1'b0, 1'b0);
    expect_levels(4'b0001, 1, 0, 0, "soft wake: trickle finger and ENP");
    cycle(1'b0, 1'b1);                    // FAST changes after the wake's first edge: ignored
    expect_levels(4'b0011, 1, 0, 0, "soft wake: finger 1");
    cycle(1'b0, 1'b1);
    expect_levels(4'b0111, 1, 0, 0, "soft wake: finger 2");
    cycle(1'b0, 1'b1);
    expect_levels(4'b1111, 1, 0, 0, "soft wake: finger 3");
    low(1'b0, 1'b1);
    expect_levels(4'b1111, 1, 1, 1, "soft wake: READY at the falling edge after finger 3");
    rise();
    cycle(1'b1, 1'b0);                    // the SLEEP edge
    cycle(1'b1, 1'b0);                    // headers open
    cycle(1'b1, 1'b0);

    // ---- abort at each stage of a soft wake: SLEEP = 1 at the edge after 1, 2 or 3 closing
    //      edges opens every header at that edge
    for (int stage = 1; stage <= 3; stage++) begin
      for (int k = 1; k <= stage; k++) cycle(1'b0, 1'b0);
      cycle(1'b1, 1'b0);
      expect_levels(4'b0000, 0, 0, 0, "abort: headers open at the SLEEP edge");
      low(1'b1, 1'b0);
      expect_levels(4'b0000, 0, 0, 0, "abort: READY and QEN stayed low");
      rise();
      cycle(1'b1, 1'b0);
    end

    // ---- reset mid-wake (soft, at each stage), then a new wake starts at the next edge
    for (int stage = 1; stage <= 4; stage++) begin
      for (int k = 1; k <= stage; k++) cycle(1'b0, 1'b0);
      low(1'b0, 1'b0);
      reset_pulse;
      expect_levels(4'b0000, 0, 0, 0, "reset mid-wake: asleep");
      rise();
      expect_levels(4'b0001, 1, 0, 0, "after reset with SLEEP = 0: a soft wake starts");
      cycle(1'b1, 1'b0);
      cycle(1'b1, 1'b0);
    end
    // ---- reset while awake and while entering (fast wake)
    cycle(1'b0, 1'b1); cycle(1'b0, 1'b1);
    low(1'b0, 1'b1);
    reset_pulse;
    expect_levels(4'b0000, 0, 0, 0, "reset while awake: asleep");
    rise();
    expect_levels(4'b1111, 1, 0, 0, "after reset with SLEEP = 0, FAST = 1: a fast wake starts");
    cycle(1'b0, 1'b1); cycle(1'b1, 1'b1);
    low(1'b1, 1'b1);
    reset_pulse;
    expect_levels(4'b0000, 0, 0, 0, "reset while entering: asleep");
    rise();
    cycle(1'b1, 1'b1);

    // ---- power-up with SLEEP = 0 and FAST = 0: reset leaves it asleep, then a staged wake
    low(1'b0, 1'b0);
    reset_pulse;
    rise();
    repeat (3) cycle(1'b0, 1'b0);
    low(1'b0, 1'b0);
    expect_levels(4'b1111, 1, 1, 1, "power-up with SLEEP = 0: awake after a soft wake");
    rise();
    cycle(1'b1, 1'b0); cycle(1'b1, 1'b0); cycle(1'b1, 1'b0);

    // ---- random run, fixed seed
    for (int c = 0; c < RANDOM_CYCLES; c++) begin
      r = $random(seed);
      n = (r >>> 8) & 255;
      if (n < 3) begin                    // about 1% of cycles: an asynchronous reset
        low(sleep, fast);
        reset_pulse;
        rise();
      end else if (n < 6) begin           // about 1%: the clock stopped for 1 to 16 cycles
        low(sleep, fast);
        stopped(1 + ((r >>> 16) & 15));
        rise();
      end else begin                      // SLEEP toggles in 20% of cycles; FAST is random
        cycle(((r & 255) < 51) ? ~sleep : sleep, r[20]);
      end
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
