// trips_tb: the model's seven trips, by bisection of the strap
//
// At each threshold code of strap_ctrl's table, with ena high and past the start-up delay,
// bisect r_strap (in its log) to where cmpl changes, and print the pin current there
// (tripK_ua) and the strap (tripK_ohm). VREF is +vref=V (1.4 unless given).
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

  initial begin
    real lo, hi, mid, v;
    logic c_lo, c_hi, c;
    string text;

    vref = 1.4;
    if ($value$plusargs("vref=%s", text)) vref = text.atoreal();
    dac = '0;
    ena = 1'b0;
    r_strap = 1.0e5;

    // past start-up: the delay of the longest strap, twice over
    #10;
    ena = 1'b1;
    #(2.0 * model.startup_ns(1.0e7) + 1000.0);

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
    $finish;
  end

endmodule
