`timescale 1ns / 1ps
// wake_seq: the sleep and wake sequencer of suksleep's column and periphery headers.
//
// en[k] = 1 closes header finger k (finger 0 is the long-L trickle finger); enp = 1 closes
// the periphery header. ready (1 while the array is powered) is launched on the falling
// edge (DR-12); qen is ready held one half cycle longer on entry, until the rising edge that
// opens the headers, so that a read taken on the SLEEP edge is still on Q at the next edge.
//
// Three state flops (rising edge) and one ready flop (falling edge), all reset to asleep.
// The states follow a Gray path asleep -> t0 -> t1 -> t2 -> awake, one bit a step, so the
// header enables of a soft wake change one state bit at a time. ENTER is 3'b111, and no
// transition taken while ready = 0 has 111 between its two codes (a code lies between a and b
// when it agrees with both wherever they agree; 111 does so only if (a | b) == 111), so
// qen = ready | enter cannot glitch high during a wake, and it falls with enter at the edge
// that opens the headers. The transitions taken with ready = 0: 000-001, 000-110, 001-011,
// 011-010, 010-110, and 001/011/010 back to 000.
module wake_seq (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low: asleep
    input  logic       sleep,    // 1 = standby, sampled on the rising edge
    input  logic       fast,     // 1 = fast wake, 0 = soft wake; read only at a wake's first edge
    output logic [3:0] en,       // header fingers, 1 = closed
    output logic       enp,      // periphery header, 1 = closed
    output logic       ready,    // array powered and usable; changes on the falling edge
    output logic       qen       // Q isolation enable: ready, held through the entering state
);

  localparam logic [2:0] ASLEEP = 3'b000;  // all headers open
  localparam logic [2:0] T0     = 3'b001;  // soft wake: periphery and trickle finger
  localparam logic [2:0] T1     = 3'b011;  // soft wake: + finger 1
  localparam logic [2:0] T2     = 3'b010;  // soft wake: + finger 2
  localparam logic [2:0] AWAKE  = 3'b110;  // all closed; ready rises at the next falling edge
  localparam logic [2:0] ENTER  = 3'b111;  // SLEEP seen: all still closed, ready falls next

  (* fsm_encoding = "none" *) logic [2:0] state;  // kept as coded: the Gray path and ENTER = 111
  logic [2:0] next;

  // Next state. Unused codes (100, 101) return to asleep at the next edge.
  always_comb begin
    case (state)
      ASLEEP:  next = sleep ? ASLEEP : (fast ? AWAKE : T0);  // fast chosen here, once
      T0:      next = sleep ? ASLEEP : T1;                   // SLEEP during a wake aborts it
      T1:      next = sleep ? ASLEEP : T2;
      T2:      next = sleep ? ASLEEP : AWAKE;
      AWAKE:   next = sleep ? ENTER  : AWAKE;                // the access at this edge finishes
      ENTER:   next = ASLEEP;                                // this edge opens every header
      default: next = ASLEEP;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= ASLEEP;
    else        state <= next;

  // Header enables, decoded from the state (fingers close in order 0, 1, 2, 3).
  always_comb begin
    case (state)
      T0:           {en, enp} = {4'b0001, 1'b1};
      T1:           {en, enp} = {4'b0011, 1'b1};
      T2:           {en, enp} = {4'b0111, 1'b1};
      AWAKE, ENTER: {en, enp} = {4'b1111, 1'b1};
      default:      {en, enp} = {4'b0000, 1'b0};  // asleep and the unused codes
    endcase
  end

  // READY on the falling edge (DR-12): half a cycle after the edge that closed the last
  // finger, and half a cycle after the edge that saw SLEEP.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else        ready <= (state == AWAKE);

  // qen rises with ready and falls only when the headers open (state leaves ENTER).
  assign qen = ready | (state == ENTER);

endmodule
