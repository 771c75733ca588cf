// strap_ctrl testbench: sequence, codes, reset
`timescale 1ns / 1ps

module strap_ctrl_tb;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       en = 1'b0;
  logic       cmpl = 1'b0;
  logic       ena, done;
  logic [7:0] dac;
  logic [2:0] code;

  int strap = 0;
  int failures = 0;
  int checks = 0;

  strap_ctrl dut (.clk(clk), .en(en), .cmpl(cmpl), .ena(ena), .done(done), .dac(dac), .code(code));

  // 1 MHz clock that can be stopped
  always #500 if (clk_run) clk = ~clk;

  // comparator stand-in: the strap's current exceeds every threshold below its own code;
  // CMPL follows the DAC after 1.5 us, like a slow comparator
  function automatic logic above(input logic [7:0] value, input int s);
    case (value)
      8'd7:   above = s >= 1;
      8'd14:  above = s >= 2;
      8'd24:  above = s >= 3;
      8'd41:  above = s >= 4;
      8'd65:  above = s >= 5;
      8'd100: above = s >= 6;
      8'd152: above = s >= 7;
      default: above = 1'b0;
    endcase
  endfunction
  always @(dac) cmpl <= #1500 above(dac, strap);

  task automatic check(input string what, input logic good);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  // one conversion: EN rises, wait for DONE, check code, timing and power-down
  task automatic convert(input int s);
    realtime t_en, t_done;
    strap = s;
    @(negedge clk);
    #200 en = 1'b1;
    t_en = $realtime;
    repeat (6) @(posedge clk);
    #1 check($sformatf("strap %0d: ena and first code during the wait", s), ena === 1'b1 && dac === 8'd7);
    fork
      begin
        wait (done === 1'b1);
      end
      begin
        #150000;
      end
    join_any
    disable fork;
    t_done = $realtime;
    check($sformatf("strap %0d: DONE rose", s), done === 1'b1);
    check($sformatf("strap %0d: code %0d read %0d", s, s, code), code === 3'(s));
    check($sformatf("strap %0d: EN to DONE %0.1f us", s, (t_done - t_en) / 1000.0),
          (t_done - t_en) <= 100000.0);
    #1 check($sformatf("strap %0d: analog off and DAC cleared at DONE", s), ena === 1'b0 && dac === 8'd0);
    repeat (20) @(posedge clk);
    #1 check($sformatf("strap %0d: code and DONE held", s), done === 1'b1 && code === 3'(s));
    en = 1'b0;
    #1 check($sformatf("strap %0d: EN low clears at once", s), done === 1'b0 && code === 3'd0 && ena === 1'b0);
    repeat (3) @(posedge clk);
  endtask

  initial begin
    // reset state: every output known while EN is low
    #2000;
    check("outputs known after reset", (^{ena, done, dac, code}) !== 1'bx);
    check("outputs idle after reset", {ena, done, dac, code} === '0);

    for (int s = 0; s <= 7; s++) convert(s);

    // EN falls with the clock stopped: outputs clear without an edge
    strap = 5;
    @(negedge clk);
    en = 1'b1;
    repeat (10) @(posedge clk);
    clk_run = 1'b0;
    #3000 en = 1'b0;
    #10 check("EN low with CLK stopped clears ena", ena === 1'b0 && dac === 8'd0);

    // clock starts after EN: the release still passes two flops
    en = 1'b1;
    #5000 clk_run = 1'b1;
    @(posedge clk);
    #1 check("no ena on the first edge after EN", ena === 1'b0);
    en = 1'b0;
    #2000;

    $display("strap_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
