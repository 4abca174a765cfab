// burl_seq: wake sequencer of the BURL reference macro, on the 1.2 V
// always-on rail (VDDL), clocked by the 32.768 kHz sleep clock.
//
// en is synchronous to clk (it comes from always-on logic on the same clock).
// Edge 0 is the rising clk edge that samples en high: en_core and byp rise
// there. byp falls at edge 48 (the filter's bypass is released once the core
// has settled), ready rises at edge 64 (1.953 ms at 32.768 kHz) and stays.
// en low clears all three outputs at the next edge; a new en restarts at
// edge 0. rst_n is asynchronous and active low. All outputs are registered.
// While en is low, and once ready has risen, no flip-flop changes state: the
// counter stops at 64 and is held at 0 while disabled (no toggling while off).
`timescale 1ns / 1ps
module burl_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_core,
    output logic byp,
    output logic ready
);
  localparam int unsigned BYP_EDGE   = 48;  // edge that releases the bypass
  localparam int unsigned READY_EDGE = 64;  // edge that raises READY

  logic [6:0] cnt;  // edges since edge 0; stops at READY_EDGE

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= '0;
      en_core <= 1'b0;
      byp     <= 1'b0;
      ready   <= 1'b0;
    end else if (!en) begin
      // disabled: clear at this edge; holding zero changes no state after it
      cnt     <= '0;
      en_core <= 1'b0;
      byp     <= 1'b0;
      ready   <= 1'b0;
    end else if (!en_core) begin
      // edge 0: en sampled high
      cnt     <= '0;
      en_core <= 1'b1;
      byp     <= 1'b1;
    end else if (cnt != 7'(READY_EDGE)) begin
      cnt <= cnt + 7'd1;
      if (cnt + 7'd1 == 7'(BYP_EDGE))   byp   <= 1'b0;
      if (cnt + 7'd1 == 7'(READY_EDGE)) ready <= 1'b1;
    end
  end
endmodule
