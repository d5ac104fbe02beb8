`timescale 1ns / 1ps
// wake_seq_model: the sequencer's protocol, written as the protocol reads (not as the RTL is
// built): how many header fingers are closed, whether the array is in use, and what each
// clock edge does to them. The testbench compares rtl/wake_seq.sv with it every half cycle.
module wake_seq_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       fast,
    output logic [3:0] en,
    output logic       enp,
    output logic       ready,
    output logic       qen
);
  int  fingers;      // fingers closed, 0 to 4, closed in order 0, 1, 2, 3
  bit  entering;     // SLEEP seen while awake: headers still closed for one more edge

  // Rising edge: the header fingers.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fingers  <= 0;
      entering <= 0;
    end else if (entering) begin
      fingers  <= 0;                      // the edge after the SLEEP edge opens every header
      entering <= 0;
    end else if (fingers == 4 && ready) begin
      if (sleep) entering <= 1;           // an access sampled at this edge still finishes
    end else if (sleep) begin
      fingers  <= 0;                      // asleep stays asleep; a wake before READY aborts
    end else if (fingers == 0) begin
      fingers  <= fast ? 4 : 1;           // fast: all at once; soft: trickle finger first
    end else if (fingers < 4) begin
      fingers  <= fingers + 1;            // soft wake: one more finger an edge
    end
  end

  // Falling edge: READY follows "all fingers closed and not entering".
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) ready <= 0;
    else        ready <= (fingers == 4) && !entering;
  end

  always_comb begin
    for (int k = 0; k < 4; k++) en[k] = (fingers > k);
    enp = (fingers > 0);
    qen = ready || entering;              // Q stays enabled until the headers open
  end
endmodule
