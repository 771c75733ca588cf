// stuck sequencer
`timescale 1ns / 1ps

module strap_ctrl_stuck (
    input  logic       clk,
    input  logic       en,
    input  logic       cmpl,
    output logic       ena,
    output logic       done,
    output logic [7:0] dac,
    output logic [2:0] code
);

  // enable the analog and hold threshold 7's code; DONE never rises
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      ena  <= 1'b0;
      dac  <= '0;
    end else begin
      ena  <= 1'b1;
      dac  <= 8'd152;
    end
  end

  assign done = 1'b0;
  assign code = 3'd0;

endmodule
