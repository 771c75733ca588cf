// strap model, ideal
`timescale 1ns / 1ps

// The model's ports with ideal figures for the logic bench's own tests: ISNS = I(RES) / 16,
// an LSB of 15.625 nA, no offset, RES ready 20 us after ena rises, and a slow comparator that
// decides 2.5 us after the DAC moves, so a decision read less than 2.5 us after its step is
// wrong. CMPL still falls at once with ena.
module strap_model (
    input  logic       ena,
    input  logic [7:0] dac,
    input  real        r_strap,
    input  real        vref,
    output logic       cmpl
);

  realtime t_rise = 0.0;
  logic    tick = 1'b0;
  logic [7:0] dac_seen = 8'd0;

  // look again every 100 ns, so RES turns ready without another event
  always #100 tick = ~tick;
  always @(posedge ena) t_rise = $realtime;
  always @(dac) dac_seen <= #2500 dac;

  always @(ena, dac_seen, r_strap, vref, tick, t_rise)
    cmpl = (ena === 1'b1 && $realtime - t_rise >= 20000.0 && vref / r_strap / 16.0 > dac_seen * 15.625e-9) ? 1'b1 : 1'b0;

endmodule
