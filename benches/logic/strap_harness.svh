// The logic benches' shared harness: strap_ctrl with the model as its analog, a 1 MHz clock
// that can be stopped, and the strap and VREF the model reads. A bench sets EN_AT_START (the
// level of EN from power-up) before it includes this file.

  localparam real PERIOD_NS = 1000.0;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       en = EN_AT_START;
  logic       cmpl, model_cmpl;
  logic       cmpl_forced = 1'b0;
  logic       cmpl_level = 1'b0;
  logic       ena, done;
  logic [7:0] dac;
  logic [2:0] code;
  real        r_strap = 107000.0;
  real        vref = 1.4;

  strap_ctrl dut (.clk(clk), .en(en), .cmpl(cmpl), .ena(ena), .done(done), .dac(dac), .code(code));
  strap_model model (.ena(ena), .dac(dac), .r_strap(r_strap), .vref(vref), .cmpl(model_cmpl));

  // a bench may set CMPL itself in place of the model
  assign cmpl = cmpl_forced ? cmpl_level : model_cmpl;

  always #(PERIOD_NS / 2.0) if (clk_run) clk = ~clk;
