// strap reset test
`timescale 1ns / 1ps

module strap_reset_tb;

  // EN high from power-up: every flop starts unknown
  localparam bit EN_AT_START = 1'b1;

`include "strap_harness.svh"

  int  checks = 0;
  int  x_outputs = 0;
  bit  armed = 1'b0;
  string phase = "power-up";

  // Count every output that holds an X or a Z bit.
  task automatic sample(input string where);
    checks++;
    if ($isunknown(ena))  report(where, "ena", $sformatf("%b", ena));
    if ($isunknown(done)) report(where, "done", $sformatf("%b", done));
    if ($isunknown(dac))  report(where, "dac", $sformatf("%b", dac));
    if ($isunknown(code)) report(where, "code", $sformatf("%b", code));
    if ($isunknown(cmpl)) report(where, "cmpl", $sformatf("%b", cmpl));
  endtask

  task automatic report(input string where, input string name, input string value);
    x_outputs++;
    $display("XOUT %s, %s at %0.3f us: %s = %s", phase, where, $realtime / 1000.0, name, value);
  endtask

  // once EN has fallen, every clock edge and every output change is sampled
  always @(posedge clk) if (armed) #1 sample("clock edge");
  always @(ena, done, dac, code, cmpl) if (armed) #0 sample("output change");

  // Drop EN between clock edges and sample at once.
  task automatic fall(input string name);
    phase = name;
    #300 en = 1'b0;
    armed = 1'b1;
    #1 sample("EN fell");
  endtask

  // Raise EN between clock edges and sample on the first two edges after it.
  task automatic rise(input string name);
    phase = name;
    @(negedge clk);
    #200 en = 1'b1;
    @(posedge clk);
    #2 sample("first clock after EN rose");
    @(posedge clk);
    #2 sample("second clock after EN rose");
  endtask

  initial begin
    // power-up with EN high, then EN falls
    repeat (10) @(posedge clk);
    #1 $display("  power-up with EN high: %s", $isunknown({ena, done, dac, code}) ? "outputs unknown, as expected before EN falls" : "outputs known");
    fall("EN falls after power-up");
    repeat (3) @(posedge clk);

    // EN falls in the wait
    rise("conversion");
    repeat (20) @(posedge clk);
    fall("EN falls in the wait");
    repeat (3) @(posedge clk);

    // EN falls between thresholds 6 and 5
    r_strap = 1210000.0;
    rise("conversion");
    repeat (dut.WAIT + dut.STEP + 2) @(posedge clk);
    fall("EN falls between thresholds");
    repeat (3) @(posedge clk);

    // EN falls after DONE
    r_strap = 301000.0;
    rise("conversion");
    wait (done === 1'b1);
    repeat (5) @(posedge clk);
    fall("EN falls after DONE");
    repeat (3) @(posedge clk);

    // EN pulses low for less than a clock
    rise("conversion");
    repeat (10) @(posedge clk);
    phase = "EN low for 200 ns";
    #300 en = 1'b0;
    #1 sample("EN fell");
    #200 en = 1'b1;
    @(posedge clk);
    #2 sample("first clock after EN rose");
    repeat (3) @(posedge clk);

    // EN falls with CLK stopped, then CLK starts after EN
    repeat (10) @(posedge clk);
    #100 clk_run = 1'b0;
    phase = "EN falls with CLK stopped";
    #2000 en = 1'b0;
    #1 sample("EN fell");
    #20000 sample("20 us later, CLK still stopped");
    phase = "EN rises with CLK stopped";
    en = 1'b1;
    #20000 sample("20 us later, CLK still stopped");
    clk = 1'b0;
    clk_run = 1'b1;
    phase = "CLK starts after EN";
    @(posedge clk);
    #2 sample("first clock after CLK started");
    wait (done === 1'b1);
    repeat (3) @(posedge clk);
    fall("EN falls at the end");
    repeat (3) @(posedge clk);

    $display("summary: checks %0d x_outputs %0d", checks, x_outputs);
    $finish;
  end

  // a test that hangs never reaches its summary
  initial begin
    #10ms;
    $fatal(1, "watchdog: the reset test did not finish in 10 ms");
  end

endmodule
