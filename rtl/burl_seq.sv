// BURL wake sequencer
`timescale 1ns / 1ps
module burl_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_core,
    output logic byp,
    output logic ready
);
  localparam int unsigned BYP_EDGE   = 48;
  localparam int unsigned READY_EDGE = 64;

  // edges since edge 0
  logic [6:0] cnt;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= '0;
      en_core <= 1'b0;
      byp     <= 1'b0;
      ready   <= 1'b0;
    end else if (!en) begin
      // Clear on en low and hold the counter at zero, so that no flip-flop
      // toggles while the macro is off (off current on VDDL).
      cnt     <= '0;
      en_core <= 1'b0;
      byp     <= 1'b0;
      ready   <= 1'b0;
    end else if (!en_core) begin
      // start at edge 0
      cnt     <= '0;
      en_core <= 1'b1;
      byp     <= 1'b1;
    end else if (cnt != 7'(READY_EDGE)) begin
      // Count up to READY_EDGE and stop there, which keeps the ready state
      // free of toggling flip-flops.
      cnt <= cnt + 7'd1;
      if (cnt + 7'd1 == 7'(BYP_EDGE))   byp   <= 1'b0;
      if (cnt + 7'd1 == 7'(READY_EDGE)) ready <= 1'b1;
    end
  end
endmodule
