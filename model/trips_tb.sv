// trips_tb: the model's seven trips, by bisection of the strap
//
// With ena high and RES ready at every strap, print the time from the rise of ena to the start
// of the bisection (bisect_us); then at each threshold code of strap_ctrl's table bisect r_strap
// (in its log) to where cmpl changes, and print the pin current there (tripK_ua) and the strap
// (tripK_ohm). Then, with dac = 0, the time from the rise of ena to that of cmpl at three straps
// (readyK_ohm, readyK_us). VREF is +vref=V (1.4 unless given).
// The bisection starts 1 us after the latest ready time over the straps of the model's start-up
// table, or +wait_us=US after the rise of ena when given; it stops with an error unless RES is
// ready then at every strap of that table, its ends included (a short +wait_us is how the
// known-answer tests make it stop).
`timescale 1ns / 1ps

module trips_tb;

  logic       ena;
  logic [7:0] dac;
  real        r_strap;
  real        vref;
  logic       cmpl;

  strap_model model (.ena(ena), .dac(dac), .r_strap(r_strap), .vref(vref), .cmpl(cmpl));

  // the sequencer, held in reset, lends its threshold table
  logic       ctrl_ena, ctrl_done;
  logic [7:0] ctrl_dac;
  logic [2:0] ctrl_code;
  strap_ctrl ctrl (.clk(1'b0), .en(1'b0), .cmpl(1'b0), .ena(ctrl_ena), .done(ctrl_done),
                   .dac(ctrl_dac), .code(ctrl_code));

  // cmpl at strap r, 1 ns after it is set
  task automatic decision(input real r, output logic c);
    r_strap = r;
    #1;
    c = cmpl;
  endtask

  real straps[3] = '{30100.0, 107000.0, 1210000.0};

  initial begin
    real lo, hi, mid, v, wait_ns;
    logic c_lo, c_hi, c;
    string text;

    vref = 1.4;
    if ($value$plusargs("vref=%s", text)) vref = text.atoreal();
    dac = '0;
    ena = 1'b0;
    r_strap = 1.0e5;

    // past start-up: the latest ready time over the start-up table's straps, and 1 us
    #10;
    ena = 1'b1;
    wait_ns = model.latest_ready_ns() + 1000.0;
    if ($value$plusargs("wait_us=%s", text)) wait_ns = text.atoreal() * 1e3;
    #(wait_ns);
    for (int j = 0; j < model.ready_straps(); j++) begin
      v = model.ready_strap(j);
      if ($realtime - model.t_rise < model.startup_ns(v)) begin
        $display("FAIL ready: RES at %g ohm is ready %.3f us after ENA, the bisection starts at %.3f us",
                 v, model.startup_ns(v) / 1000.0, ($realtime - model.t_rise) / 1000.0);
        $fatal(1, "trips_tb: RES not ready at %g ohm when the bisection starts", v);
      end
    end
    $display("bisect_us = %.3f", ($realtime - model.t_rise) / 1000.0);

    for (int k = 1; k <= 7; k++) begin
      dac = ctrl.threshold(3'(k));

      // a strap far either side: low strap trips (cmpl 1), high strap does not
      lo = 1.0e3;
      hi = 1.0e8;
      decision(lo, c_lo);
      decision(hi, c_hi);
      if (c_lo !== 1'b1 || c_hi !== 1'b0) begin
        $display("FAIL trip%0d: no trip between %g and %g ohm (cmpl %b, %b)", k, lo, hi, c_lo, c_hi);
        $fatal(1, "trips_tb: no trip at code %0d", dac);
      end

      // bisect in log(r) to 1e-9
      for (int n = 0; n < 60; n++) begin
        mid = $sqrt(lo * hi);
        decision(mid, c);
        if (c === 1'b1) lo = mid;
        else hi = mid;
      end
      mid = $sqrt(lo * hi);
      v = model.pin_current(mid, vref);
      $display("trip%0d_code = %0d", k, dac);
      $display("trip%0d_ohm = %.6f", k, mid);
      $display("trip%0d_ua = %.6f", k, v * 1e6);
    end

    // ena low: cmpl falls to 0 whatever the strap
    dac = '0;
    ena = 1'b0;
    decision(1.0e3, c);
    if (c !== 1'b0) $fatal(1, "trips_tb: cmpl %b with ena low", c);

    // start-up: ena rise to cmpl rise with the DAC at 0, to 1 ns
    foreach (straps[k]) begin
      realtime t_on;
      int waited;
      ena = 1'b0;
      decision(straps[k], c);
      ena = 1'b1;
      t_on = $realtime;
      waited = 0;
      while (cmpl !== 1'b1 && waited < 10_000_000) begin
        #1;
        waited++;
      end
      if (cmpl !== 1'b1) $fatal(1, "trips_tb: cmpl never rose at %g ohm with the DAC at 0", straps[k]);
      $display("ready%0d_ohm = %.1f", k + 1, straps[k]);
      $display("ready%0d_us = %.3f", k + 1, ($realtime - t_on) / 1000.0);
    end
    $finish;
  end

endmodule
