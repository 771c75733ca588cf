// strap_model: real-number model of the strap conversion
//
// The analog of mitre-strap as its equations, from RES to CMPL:
//   Vset   = vref + reg_error(Iset)         settled V(RES): regulator error at the pin current
//   Iset   = Vset / r_strap                 settled pin current, the strap
//   V(RES) = rise(t) * Vset                 start-up, t after the rise of ena
//   I(RES) = V(RES) / r_strap + cload * dV(RES)/dt
//                                           the strap and the load's charge, both through the
//                                           pass device and so through its replica
//   ISNS   = sense_ratio(I(RES)) * I(RES)   replica sense and divider
//   IDAC   = IDREF * sum dac[b] bit_weight[b] + idac_leak       (ena high)
//   cmpl   = ISNS > IDAC + cmp_offset(IDAC)
// rise(t, r_strap) goes piecewise-linearly through the start-up run's points (0 at the rise of
// ena, 1 once RES is within 3 mV for good), so dV(RES)/dt = Vset * (slope of rise's segment at
// t), 0 once RES is ready; cload is the load that the start-up run charged. While ena is low
// I(RES) is 0 and cmpl is 0 (icmp clamps CMP).
//
// Every parameter comes from the file named by +model_params=FILE, written by the block runs
// (tools/lib/blocks.tcl), one item a line, '#' starts a comment:
//   reg_error     <pin current uA> <V(RES) - VREF mV>
//   sense_ratio   <pin current uA> <ISNS / I(RES)>
//   bit_weight    <b> <I(bit b) / IDREF>            b = 0..7
//   idref_na      <IDREF nA>
//   idac_leak_na  <IDAC at code 0 nA>                the DAC's all-off leakage
//   cmp_offset_na <IDAC nA> <ISNS-referred offset nA>  one line a threshold code
//   startup_rise  <strap ohm> <fraction of settled V(RES)> <us after ENA rise>   fraction 1: ready
//   startup_cload_pf <RES load pF>                   the load of the start-up run
// Tables interpolate linearly in the log of their first column (the strap for startup_rise, one
// table a fraction; IDAC for cmp_offset_na) and hold their end values outside.
`timescale 1ns / 1ps

module strap_model (
    input  logic       ena,      // strap_ctrl's ena: analog on
    input  logic [7:0] dac,      // strap_ctrl's dac
    input  real        r_strap,  // the strap, ohm
    input  real        vref,     // VREF, V
    output logic       cmpl      // to strap_ctrl's cmpl; never X or Z
);

  localparam int MAXROWS = 64;
  localparam int MAXFRAC = 8;
  localparam real STEP_NS = 10.0;  // decisions while RES rises, every 10 ns

  // tables, x ascending (log-interpolated) against y
  localparam int REG = 0;      // uA -> mV
  localparam int SENSE = 1;    // uA -> ISNS / I(RES)
  localparam int OFFSET = 2;   // IDAC nA -> ISNS-referred comparator offset nA
  localparam int RISE = 3;     // RISE + j: ohm -> us at which V(RES) reaches rise_frac[j]
  int     tab_n[RISE + MAXFRAC];
  real    tab_x[RISE + MAXFRAC][MAXROWS];
  real    tab_y[RISE + MAXFRAC][MAXROWS];
  real    rise_frac[MAXFRAC];  // fractions of the settled V(RES), ascending once read
  int     n_frac;
  real    bit_weight[8];
  bit     have_bit[8];
  real    idref;        // A
  real    idac_leak;    // A
  real    cload;        // F
  bit     have_idref;
  bit     have_leak;
  bit     have_cload;

  // ---- parameter file ----

  // insert (x, y) in ascending x; a repeated x is an error
  task automatic table_add(input int t, input real x, input real y, input string what);
    int k;
    if (!(x > 0.0)) $fatal(1, "strap_model: %s needs a positive first column, got %g", what, x);
    if (tab_n[t] >= MAXROWS) $fatal(1, "strap_model: more than %0d %s lines", MAXROWS, what);
    k = tab_n[t];
    while (k > 0 && tab_x[t][k-1] > x) begin
      tab_x[t][k] = tab_x[t][k-1];
      tab_y[t][k] = tab_y[t][k-1];
      k--;
    end
    if (k > 0 && tab_x[t][k-1] == x) $fatal(1, "strap_model: %s %g given twice", what, x);
    tab_x[t][k] = x;
    tab_y[t][k] = y;
    tab_n[t]++;
  endtask

  // the table of fraction f, a new one in ascending order when f is new
  function automatic int fraction_index(input real f);
    int j;
    for (int k = 0; k < n_frac; k++)
      if (rise_frac[k] == f) return k;
    if (n_frac >= MAXFRAC) $fatal(1, "strap_model: more than %0d startup_rise fractions", MAXFRAC);
    j = n_frac;
    while (j > 0 && rise_frac[j - 1] > f) begin
      rise_frac[j] = rise_frac[j - 1];
      tab_n[RISE + j] = tab_n[RISE + j - 1];
      for (int k = 0; k < MAXROWS; k++) begin
        tab_x[RISE + j][k] = tab_x[RISE + j - 1][k];
        tab_y[RISE + j][k] = tab_y[RISE + j - 1][k];
      end
      j--;
    end
    rise_frac[j] = f;
    tab_n[RISE + j] = 0;
    n_frac++;
    return j;
  endfunction

  // the text of a line before any '#'
  function automatic string uncomment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  task automatic read_params();
    string file, line, body, key, extra;
    int fd, n, lineno, b;
    real a, v, f;
    if (!$value$plusargs("model_params=%s", file))
      $fatal(1, "strap_model: no +model_params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "strap_model: cannot open parameter file %s", file);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      body = uncomment(line);
      if ($sscanf(body, "%s", key) < 1) continue;
      if (key == "bit_weight") begin
        n = $sscanf(body, "%s %d %f %s", key, b, v, extra);
        if (n != 3 || b < 0 || b > 7)
          $fatal(1, "strap_model: %s line %0d does not parse: %s", file, lineno, line);
        bit_weight[b] = v;
        have_bit[b] = 1;
      end else if (key == "idref_na" || key == "idac_leak_na" || key == "startup_cload_pf") begin
        n = $sscanf(body, "%s %f %s", key, v, extra);
        if (n != 2) $fatal(1, "strap_model: %s line %0d does not parse: %s", file, lineno, line);
        if (key == "idref_na") begin
          if (have_idref) $fatal(1, "strap_model: %s line %0d gives idref_na again", file, lineno);
          idref = v * 1e-9;
          have_idref = 1;
        end else if (key == "idac_leak_na") begin
          if (have_leak) $fatal(1, "strap_model: %s line %0d gives idac_leak_na again", file, lineno);
          idac_leak = v * 1e-9;
          have_leak = 1;
        end else begin
          if (have_cload) $fatal(1, "strap_model: %s line %0d gives startup_cload_pf again", file, lineno);
          if (v < 0.0) $fatal(1, "strap_model: %s line %0d: a negative load: %s", file, lineno, line);
          cload = v * 1e-12;
          have_cload = 1;
        end
      end else if (key == "reg_error" || key == "sense_ratio" || key == "cmp_offset_na") begin
        n = $sscanf(body, "%s %f %f %s", key, a, v, extra);
        if (n != 3) $fatal(1, "strap_model: %s line %0d does not parse: %s", file, lineno, line);
        if (key == "reg_error") table_add(REG, a, v, key);
        else if (key == "sense_ratio") table_add(SENSE, a, v, key);
        else table_add(OFFSET, a, v, key);
      end else if (key == "startup_rise") begin
        n = $sscanf(body, "%s %f %f %f %s", key, a, f, v, extra);
        if (n != 4 || !(f > 0.0) || f > 1.0 || v < 0.0)
          $fatal(1, "strap_model: %s line %0d does not parse: %s", file, lineno, line);
        table_add(RISE + fraction_index(f), a, v, key);
      end else begin
        $fatal(1, "strap_model: %s line %0d has an unknown item: %s", file, lineno, line);
      end
    end
    $fclose(fd);

    // every parameter present
    if (tab_n[REG] == 0) $fatal(1, "strap_model: no reg_error in %s", file);
    if (tab_n[SENSE] == 0) $fatal(1, "strap_model: no sense_ratio in %s", file);
    if (n_frac == 0 || rise_frac[n_frac - 1] != 1.0)
      $fatal(1, "strap_model: no startup_rise of fraction 1 (ready) in %s", file);
    for (int j = 1; j < n_frac; j++)
      for (int k = 0; k < tab_n[RISE + j - 1]; k++)
        if (lookup(RISE + j, tab_x[RISE + j - 1][k]) < tab_y[RISE + j - 1][k])
          $fatal(1, "strap_model: startup_rise reaches %g before %g at %g ohm in %s",
                 rise_frac[j], rise_frac[j - 1], tab_x[RISE + j - 1][k], file);
    for (int k = 0; k < 8; k++)
      if (!have_bit[k]) $fatal(1, "strap_model: no bit_weight %0d in %s", k, file);
    if (!have_idref) $fatal(1, "strap_model: no idref_na in %s", file);
    if (!have_leak) $fatal(1, "strap_model: no idac_leak_na in %s", file);
    if (tab_n[OFFSET] == 0) $fatal(1, "strap_model: no cmp_offset_na in %s", file);
    if (!have_cload) $fatal(1, "strap_model: no startup_cload_pf in %s", file);
    if (!(idref > 0.0)) $fatal(1, "strap_model: idref_na must be positive in %s", file);
  endtask

  // ---- equations ----

  // linear interpolation in ln(x), end values held outside the table
  function automatic real lookup(input int t, input real x);
    int last;
    real f;
    last = tab_n[t] - 1;
    if (x <= tab_x[t][0]) return tab_y[t][0];
    if (x >= tab_x[t][last]) return tab_y[t][last];
    for (int k = 1; k <= last; k++)
      if (x <= tab_x[t][k]) begin
        f = ($ln(x) - $ln(tab_x[t][k-1])) / ($ln(tab_x[t][k]) - $ln(tab_x[t][k-1]));
        return tab_y[t][k-1] + f * (tab_y[t][k] - tab_y[t][k-1]);
      end
    return tab_y[t][last];
  endfunction

  // V(RES) - VREF at pin current i (A), in V
  function automatic real reg_error(input real i);
    return lookup(REG, i * 1e6) * 1e-3;
  endfunction

  // ISNS / I(RES) at pin current i (A)
  function automatic real sense_ratio(input real i);
    return lookup(SENSE, i * 1e6);
  endfunction

  // time after ENA rise at which V(RES) reaches fraction j of its settled value, strap r, in ns
  function automatic real rise_ns(input int j, input real r);
    return lookup(RISE + j, r) * 1e3;
  endfunction

  // ENA rise to RES ready (fraction 1) for strap r (ohm), in ns
  function automatic real startup_ns(input real r);
    return rise_ns(n_frac - 1, r);
  endfunction

  // the latest ready time over the straps of the start-up table (its ends included), in ns;
  // between them and outside the table no strap is later
  function automatic real latest_ready_ns();
    real latest;
    latest = 0.0;
    for (int k = 0; k < tab_n[RISE + n_frac - 1]; k++)
      if (tab_y[RISE + n_frac - 1][k] * 1e3 > latest) latest = tab_y[RISE + n_frac - 1][k] * 1e3;
    return latest;
  endfunction

  // the straps of the start-up table's ready points: how many, and the k-th (ohm)
  function automatic int ready_straps();
    return tab_n[RISE + n_frac - 1];
  endfunction
  function automatic real ready_strap(input int k);
    return tab_x[RISE + n_frac - 1][k];
  endfunction

  // the rise's points, strap r: point j at time point_ns(j, r) with fraction point_frac(j);
  // point -1 is the rise of ENA, at 0 with 0
  function automatic real point_ns(input int j, input real r);
    return (j < 0) ? 0.0 : rise_ns(j, r);
  endfunction
  function automatic real point_frac(input int j);
    return (j < 0) ? 0.0 : rise_frac[j];
  endfunction

  // the first point still ahead t ns after ENA rose, strap r; n_frac once RES is ready
  function automatic int rise_next(input real t, input real r);
    for (int j = 0; j < n_frac; j++)
      if (t < rise_ns(j, r)) return j;
    return n_frac;
  endfunction

  // V(RES) over its settled value, t ns after ENA rose, strap r: straight between the points
  function automatic real rise(input real t, input real r);
    int j;
    j = rise_next(t, r);
    if (j == n_frac) return 1.0;
    return point_frac(j - 1) + (point_frac(j) - point_frac(j - 1))
           * (t - point_ns(j - 1, r)) / (point_ns(j, r) - point_ns(j - 1, r));
  endfunction

  // d rise / dt in 1/s, t ns after ENA rose, strap r: the slope of the segment rise() is on
  // at t, 0 once RES is ready
  function automatic real rise_slope(input real t, input real r);
    int j;
    j = rise_next(t, r);
    if (j == n_frac) return 0.0;
    return (point_frac(j) - point_frac(j - 1)) / ((point_ns(j, r) - point_ns(j - 1, r)) * 1e-9);
  endfunction

  // I(RES) = (vref + reg_error(I)) / r, solved by fixed-point steps (the error is millivolts)
  function automatic real pin_current(input real r, input real v);
    real i;
    i = v / r;
    for (int k = 0; k < 8; k++) i = (v + reg_error(i)) / r;
    return i;
  endfunction

  // I(RES) t ns after ENA rose, strap r, VREF v: the strap's share of the rise, V(RES) / r, and
  // the load's charge, cload dV(RES)/dt
  function automatic real start_current(input real t, input real r, input real v);
    real i_set, v_set;
    i_set = pin_current(r, v);
    v_set = v + reg_error(i_set);
    return rise(t, r) * v_set / r + cload * v_set * rise_slope(t, r);
  endfunction

  // ISNS at pin current i
  function automatic real isns(input real i);
    return sense_ratio(i) * i;
  endfunction

  // IDAC = IDREF * sum of dac[b] * bit_weight[b], and the all-off leakage while ena is high;
  // an unknown bit counts as off
  function automatic real idac(input logic [7:0] code);
    real sum;
    sum = 0.0;
    for (int b = 0; b < 8; b++)
      if (code[b] === 1'b1) sum += bit_weight[b];
    return idref * sum + ((ena === 1'b1) ? idac_leak : 0.0);
  endfunction

  // the comparator's ISNS-referred offset at IDAC i (A)
  function automatic real cmp_offset(input real i);
    return lookup(OFFSET, i * 1e9) * 1e-9;
  endfunction

  // ---- time: ena, start-up, decision ----

  realtime t_rise;   // last rise of ena
  logic    ena_was;  // ena as last seen
  bit      loaded;

  // the comparator's decision now: the pin current as RES rises, with the load's charge
  task automatic decide();
    real i, i_dac;
    if (!loaded || ena !== 1'b1) begin
      cmpl = 1'b0;
      return;
    end
    if (!(r_strap > 0.0)) $fatal(1, "strap_model: r_strap must be positive, got %g", r_strap);
    i = start_current($realtime - t_rise, r_strap, vref);
    i_dac = idac(dac);
    cmpl = (isns(i) > i_dac + cmp_offset(i_dac)) ? 1'b1 : 1'b0;
  endtask

  // while RES rises after ena, decide again every STEP_NS
  always begin
    wait (loaded && ena === 1'b1);
    #0;  // the rise of ena has set t_rise
    while (ena === 1'b1 && $realtime - t_rise <= startup_ns(r_strap)) begin
      #(STEP_NS);
      decide();
    end
    wait (ena !== 1'b1);
  end

  initial begin
    cmpl = 1'b0;
    t_rise = 0;
    read_params();
    loaded = 1;
    decide();
  end

  // a rise of ena starts the delay; a new strap moves its end
  always @(ena or r_strap) begin
    if (ena === 1'b1 && ena_was !== 1'b1) t_rise = $realtime;
    ena_was = ena;
    decide();
  end

  always @(dac or vref) decide();

endmodule
