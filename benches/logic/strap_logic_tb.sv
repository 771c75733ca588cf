// strap logic bench
`timescale 1ns / 1ps

module strap_logic_tb;

  // EN low from power-up
  localparam bit EN_AT_START = 1'b0;
  localparam real DONE_LIMIT_NS = 100000.0;
  localparam real WATCH_NS = 150000.0;
  localparam int HOLD_CLOCKS = 30;

`include "strap_harness.svh"

  int checks = 0;
  int failures = 0;
  int cases = 0;

  // nominal straps, code 7 first
  real straps[8] = '{30100.0, 45300.0, 69800.0, 107000.0, 174000.0, 301000.0, 549000.0, 1210000.0};
  real scales[3] = '{0.99, 1.0, 1.01};
  real vrefs[2] = '{1.386, 1.414};

  // the sequencer's own timing
  int wait_clocks;
  int step_clocks;
  initial begin
    wait_clocks = dut.WAIT;
    step_clocks = dut.STEP;
  end

  // threshold codes by index, and the DAC codes a conversion applied with the edge of each,
  // edges counted from the rise of EN
  logic [7:0] thresholds[8] = '{8'd0, 8'd7, 8'd14, 8'd24, 8'd41, 8'd65, 8'd100, 8'd152};
  logic [7:0] steps[16];
  int step_edges[16];
  int step_count = 0;
  int edge_count = 0;
  int done_count = -1;

  always @(posedge en) begin
    step_count = 0;
    edge_count = 0;
    done_count = -1;
  end
  always @(posedge clk) edge_count++;
  always @(posedge done) done_count = edge_count;
  always @(dac) begin
    if (dac != 8'd0) begin
      if (step_count < 16) begin
        steps[step_count] = dac;
        step_edges[step_count] = edge_count;
      end
      step_count++;
    end
  end

  // Edge after EN on which threshold i's decision is sampled, and the DAC moves on.
  function automatic int sample_edge(input int i);
    return 3 + wait_clocks + (7 - i) * step_clocks;
  endfunction

  // Edge after EN on which DONE rises for code want: two edges after the last sample.
  function automatic int done_edge(input logic [2:0] want);
    return sample_edge(want == 3'd0 ? 1 : int'(want)) + 2;
  endfunction

  function automatic logic [2:0] code_of(input int index);
    return 3'(7 - index);
  endfunction

  // Count one check; a failure prints what was expected and what was seen.
  task automatic check(input string what, input logic good, input string expected, input string seen);
    checks++;
    if (good !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0.3f us: expected %s, saw %s", what, $realtime / 1000.0, expected, seen);
    end
  endtask

  function automatic string outputs();
    return $sformatf("ena %b done %b dac %0d code %0d cmpl %b", ena, done, dac, code, cmpl);
  endfunction

  // Check that EN low has cleared every output and the model's comparator.
  task automatic check_cleared(input string what);
    check(what, {ena, done, dac, code, cmpl} === 13'b0,
          "ena 0 done 0 dac 0 code 0 cmpl 0", outputs());
  endtask

  // Wait up to 150 us for DONE; returns the time DONE rose, or -1.
  task automatic wait_done(output realtime t_done);
    t_done = -1.0;
    fork
      begin
        wait (done === 1'b1);
        t_done = $realtime;
      end
      begin
        #(WATCH_NS);
      end
    join_any
    disable fork;
  endtask

  // Check DONE, the code and the time from t_start, then the hold until EN falls and the clear.
  task automatic finish(input string what, input logic [2:0] want, input realtime t_start);
    realtime t_done;
    logic [2:0] held;
    int expected_count, last, index, edge_want, done_at;
    logic same;
    string expected_text, seen_text;
    string broken;

    wait_done(t_done);
    done_at = done_count;
    check({what, ": DONE rose"}, t_done >= 0.0, "DONE within 150 us", outputs());
    if (t_done < 0.0) begin
      en = 1'b0;
      #1;
      return;
    end
    #1;
    $display("  %s: code %0d, DONE %0.3f us after EN", what, code, (t_done - t_start) / 1000.0);

    // the DAC from threshold 7 down to the one below the deciding threshold, each on its edge
    last = (want <= 3'd1) ? 1 : want - 1;
    expected_count = 8 - last;
    same = step_count == expected_count;
    expected_text = "DAC";
    seen_text = "DAC";
    for (int i = 0; i < expected_count; i++) begin
      index = 7 - i;
      edge_want = (index == 7) ? 3 : sample_edge(index + 1);
      expected_text = {expected_text, $sformatf(" %0d@%0d", thresholds[index], edge_want)};
      if (i < step_count && i < 16 && (steps[i] !== thresholds[index] || step_edges[i] != edge_want))
        same = 1'b0;
    end
    for (int i = 0; i < step_count && i < 16; i++)
      seen_text = {seen_text, $sformatf(" %0d@%0d", steps[i], step_edges[i])};
    check({what, ": thresholds applied"}, same, expected_text, seen_text);
    check({what, ": DONE edge"}, done_at == done_edge(want),
          $sformatf("DONE on edge %0d after EN", done_edge(want)), $sformatf("edge %0d", done_at));
    check({what, ": code"}, code === want, $sformatf("code %0d", want), $sformatf("code %0d", code));
    check({what, ": EN to DONE"}, (t_done - t_start) <= DONE_LIMIT_NS,
          "at most 100.0 us", $sformatf("%0.3f us", (t_done - t_start) / 1000.0));
    check({what, ": analog off at DONE"}, ena === 1'b0 && dac === 8'd0,
          "ena 0 dac 0", outputs());

    // DONE, CODE held, analog off, over the next clocks
    held = code;
    broken = "";
    repeat (HOLD_CLOCKS) begin
      @(posedge clk);
      #1;
      if (broken == "" && (done !== 1'b1 || code !== held || ena !== 1'b0 || dac !== 8'd0)) begin
        broken = $sformatf("at %0.3f us %s", $realtime / 1000.0, outputs());
      end
    end
    check({what, ": DONE and CODE held"}, broken == "",
          $sformatf("done 1 code %0d ena 0 dac 0 for %0d clocks", held, HOLD_CLOCKS), broken);

    // EN falls between edges: everything clears at once
    #300 en = 1'b0;
    #1 check_cleared({what, ": EN low clears"});
    repeat (3) @(posedge clk);
  endtask

  // One conversion of the strap r at VREF v, with EN rising between clock edges.
  task automatic convert(input string what, input real r, input real v, input logic [2:0] want);
    realtime t_en;
    cases++;
    r_strap = r;
    vref = v;
    @(negedge clk);
    #200 en = 1'b1;
    t_en = $realtime;

    // the analog on with threshold 7 from the third edge
    repeat (6) @(posedge clk);
    #1 check({what, ": analog on in the wait"}, ena === 1'b1 && dac === 8'd152 && done === 1'b0,
             "ena 1 dac 152 done 0", outputs());
    finish(what, want, t_en);
  endtask

  // EN falls mid-conversion, clocks after its rise on strap r_first (where names the point); the
  // conversion that follows, on strap r_then, must give want.
  task automatic interrupt(input string where, input real r_first, input int clocks,
                           input real r_then, input logic [2:0] want);
    realtime t_start;
    cases++;
    r_strap = r_first;
    vref = 1.4;
    @(negedge clk);
    #200 en = 1'b1;
    repeat (clocks) @(posedge clk);
    #1 check({"EN high ", where}, ena === 1'b1 && done === 1'b0 && dac !== 8'd0,
             "ena 1 done 0 with a threshold applied", outputs());
    #300 en = 1'b0;
    #1 check_cleared({"EN low ", where, " clears"});
    r_strap = r_then;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #200 en = 1'b1;
    t_start = $realtime;
    finish({"conversion after EN fell ", where}, want, t_start);
  endtask

  // One conversion with CMPL forced low but for 400 ns about edge number at (after EN); the
  // code must be want.
  task automatic pulse(input string what, input int at, input logic [2:0] want);
    realtime t_en;
    cases++;
    cmpl_level = 1'b0;
    cmpl_forced = 1'b1;
    @(negedge clk);
    #200 en = 1'b1;
    t_en = $realtime;
    wait (edge_count == at - 1);
    #800 cmpl_level = 1'b1;
    #400 cmpl_level = 1'b0;
    finish(what, want, t_en);
    cmpl_forced = 1'b0;
  endtask

  initial begin
    realtime t_start;

    // EN low from power-up: cleared once the clock has run
    repeat (3) @(posedge clk);
    #1 check_cleared("power-up with EN low");

    // every strap at nominal and +-1 %, VREF at either end
    foreach (straps[index]) begin
      foreach (scales[scale]) begin
        foreach (vrefs[level]) begin
          convert($sformatf("strap %0.1f kOhm x %0.2f, VREF %0.3f V", straps[index] / 1000.0,
                  scales[scale], vrefs[level]),
                  straps[index] * scales[scale], vrefs[level], code_of(index));
        end
      end
    end

    // CMPL high over one edge alone: a threshold's sample edge gives its code, the edge
    // before it gives none
    for (int i = 7; i >= 1; i--) begin
      pulse($sformatf("CMPL high over threshold %0d's sample edge", i), sample_edge(i), 3'(i));
      pulse($sformatf("CMPL high over the edge before threshold %0d's sample", i), sample_edge(i) - 1, 3'd0);
    end

    // EN falls while the analog settles, then a whole conversion on the same strap
    interrupt("in the wait", 45300.0, 3 + wait_clocks / 2, 45300.0, 3'd6);

    // EN falls between two thresholds, the strap changes, then a whole conversion
    interrupt("past threshold 5", 1210000.0, sample_edge(5) + 1, 301000.0, 3'd2);

    // CLK stops mid-conversion, then EN falls: the analog goes off without an edge
    cases++;
    r_strap = 174000.0;
    @(negedge clk);
    #200 en = 1'b1;
    repeat (sample_edge(6) + 1) @(posedge clk);
    #100 clk_run = 1'b0;
    #2000 en = 1'b0;
    #1 check_cleared("EN low with CLK stopped clears");
    #50000 check_cleared("EN low with CLK stopped for 50 us, still cleared");

    // CLK starts after EN: the release still passes the synchroniser
    cases++;
    r_strap = 69800.0;
    #3000 en = 1'b1;
    #20000 check("EN high with CLK stopped", ena === 1'b0 && dac === 8'd0 && done === 1'b0,
                 "ena 0 dac 0 done 0", outputs());
    clk = 1'b0;
    clk_run = 1'b1;
    t_start = $realtime;
    @(posedge clk);
    #1 check("first CLK edge after EN", ena === 1'b0, "ena 0", outputs());
    @(posedge clk);
    #1 check("second CLK edge after EN", ena === 1'b0, "ena 0", outputs());
    finish("conversion with CLK started after EN", 3'd5, t_start);

    // one more conversion from a clean idle
    convert("strap 1210 kOhm after the sequences", 1210000.0, 1.4, 3'd0);

    $display("summary: cases %0d checks %0d failures %0d", cases, checks, failures);
    $finish;
  end

  // a bench that hangs never reaches its summary
  initial begin
    #100ms;
    $fatal(1, "watchdog: the bench did not finish in 100 ms");
  end

endmodule
