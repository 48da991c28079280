// =============================================================================
// pll_model.sv                Real-number model of the clock IP
// =============================================================================

`timescale 1fs / 1fs

module pll_model (
    input  logic rstn,
    input  logic scl,
    input  logic sda_drive_low,
    output logic sda,
    output logic lock,
    input  real  drift,
    input  real  tune_scale,
    input  logic divclk_stop
);
  import loop_math::*;

  localparam real REF_PERIOD    = 20e-9;     // s
  localparam real UNIT          = 1e-15;     // time unit, s
  localparam real GLITCH_BOUND  = 0.02;      // vco period change in one cycle while locked
  localparam real STEP_EDGE     = 110e-9;    // first reference edge of a step run, s
  localparam int  BANDS         = 8;

  // ---------------------------------------------------------------------------
  // Parameters from the fit
  // ---------------------------------------------------------------------------

  real vdd, bias_start, vcal_lo, vcal_mid, vcal_hi;
  real c1, r1, c2, r3, c3, preset_ohm;
  real reset_pulse, window_late, window_early;
  real vco_pole;
  int  pump_points, tune_points;
  real pump_vout [16], pump_up [16], pump_dn [16], pump_leak [16];
  int  charge_code [2], charge_points, charge_count [2];
  real charge_error [2][16], charge_q [2][16];
  real tune_vctrl [2][BANDS][16], tune_hz [2][BANDS][16];
  int  tune_count [2][BANDS];
  int  tune_mask;

  task automatic fail_params(input string why);
    $display("PARAMS ERROR %s", why);
    $fatal(1, "parameter file rejected");
  endtask

  task automatic read_params(input string name);
    int         fd, got, band, pumps, seen;
    string      line, key;
    real        a, b, c, d;
    fd = $fopen(name, "r");
    if (fd == 0) fail_params({"cannot open ", name});
    pumps = 0;
    seen  = 0;
    pump_points = 0;
    tune_points = 0;
    charge_points = 0;
    charge_code = '{0, 0};
    charge_count = '{0, 0};
    tune_mask   = (1 << BANDS) - 1;
    for (int set = 0; set < 2; set++)
      for (int k = 0; k < BANDS; k++) tune_count[set][k] = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      got = $sscanf(line, "%s", key);
      if (got != 1) continue;
      case (key)
        "corner": continue;
        "vdd", "bias_start", "vcal_lo", "vcal_mid", "vcal_hi", "c1", "r1", "c2", "r3", "c3",
        "preset_ohm", "reset_pulse", "window_late", "window_early", "vco_pole": begin
          got = $sscanf(line, "%s %f", key, a);
          if (got != 2) fail_params({"no value for ", key});
          if (!(a > 0.0)) fail_params({key, " is not positive"});
          case (key)
            "vdd":          vdd          = a;
            "bias_start":   bias_start   = a;
            "vcal_lo":      vcal_lo      = a;
            "vcal_mid":     vcal_mid     = a;
            "vcal_hi":      vcal_hi      = a;
            "c1":           c1           = a;
            "r1":           r1           = a;
            "c2":           c2           = a;
            "r3":           r3           = a;
            "c3":           c3           = a;
            "preset_ohm":   preset_ohm   = a;
            "reset_pulse":  reset_pulse  = a;
            "window_late":  window_late  = a;
            "window_early": window_early = a;
            "vco_pole":     vco_pole     = a;
            default: ;
          endcase
          seen++;
        end
        "pump_points", "tune_points": begin
          got = $sscanf(line, "%s %d", key, band);
          if (got != 2 || band < 2 || band > 16) fail_params({"bad count in ", key});
          if (key == "pump_points") pump_points = band;
          else tune_points = band;
        end
        "tune_mask": begin
          got = $sscanf(line, "%s %d", key, band);
          if (got != 2 || band < 0 || band >= (1 << BANDS)) fail_params("bad tune_mask");
          tune_mask = band;
        end
        "charge_codes": begin
          int low, high;
          got = $sscanf(line, "%s %d %d", key, low, high);
          if (got != 3 || low < 1 || high > 63 || low >= high || charge_code[0] != 0)
            fail_params("bad charge_codes");
          charge_code = '{low, high};
        end
        "charge_points": begin
          got = $sscanf(line, "%s %d", key, band);
          if (got != 2 || band < 2 || band > 16) fail_params("bad count in charge_points");
          charge_points = band;
        end
        "charge": begin
          int set;
          got = $sscanf(line, "%s %d %f %f", key, band, a, b);
          if (got != 4 || charge_code[0] == 0) fail_params("bad charge row");
          if (band == charge_code[0]) set = 0;
          else if (band == charge_code[1]) set = 1;
          else fail_params("charge row of a code outside charge_codes");
          if (charge_count[set] >= 16) fail_params("too many charge rows");
          if (charge_count[set] > 0 && !(a > charge_error[set][charge_count[set] - 1]))
            fail_params("charge rows not in rising error");
          charge_error[set][charge_count[set]] = a;
          charge_q[set][charge_count[set]]     = b;
          charge_count[set]++;
        end
        "pump": begin
          got = $sscanf(line, "%s %f %f %f %f", key, a, b, c, d);
          if (got != 5 || pumps >= 16) fail_params("bad pump row");
          pump_vout[pumps] = a;
          pump_up[pumps]   = b;
          pump_dn[pumps]   = c;
          pump_leak[pumps] = d;
          pumps++;
        end
        "tune_a", "tune_b": begin
          int set;
          got = $sscanf(line, "%s %d %f %f", key, band, a, b);
          set = (key == "tune_a") ? 0 : 1;
          if (got != 4 || band < 0 || band >= BANDS) fail_params("bad tune row");
          if (tune_count[set][band] >= 16 || !(b > 0.0)) fail_params("bad tune row");
          tune_vctrl[set][band][tune_count[set][band]] = a;
          tune_hz[set][band][tune_count[set][band]]    = b;
          tune_count[set][band]++;
        end
        default: fail_params({"unknown key ", key});
      endcase
    end
    $fclose(fd);

    if (seen != 15) fail_params("a scalar is missing or repeated");
    if (pump_points == 0 || pumps != pump_points) fail_params("pump rows do not match pump_points");
    if (charge_points == 0 || charge_count[0] != charge_points || charge_count[1] != charge_points)
      fail_params("charge rows do not match charge_points");
    for (int set = 0; set < 2; set++)
      for (int k = 0; k < BANDS; k++)
        if (tune_points == 0 || tune_count[set][k] != (tune_mask[k] ? tune_points : 0))
          fail_params("tune rows do not match tune_points and tune_mask");
  endtask

  // ---------------------------------------------------------------------------
  // Logic under test
  // ---------------------------------------------------------------------------

  logic       refclk = 1'b0;
  logic       divclk = 1'b0;
  logic       lockwin = 1'b0;
  logic       sda_low;
  logic [2:0] ctrl_band, band;
  logic [5:0] ctrl_code, code;
  logic [3:0] ctrl_p, p;
  logic [2:0] ctrl_s, s;
  logic       ctrl_preset, preset;
  logic [1:0] ctrl_sel, sel;
  logic       ctrl_pfd_en, pfd_en;
  logic       ctrl_lock;

  control ctrl (
      .refclk (refclk),
      .rstn   (rstn),
      .scl    (scl),
      .sda_in (sda),
      .sda_low(sda_low),
      .divclk (divclk),
      .lockwin(lockwin),
      .band   (ctrl_band),
      .code   (ctrl_code),
      .p      (ctrl_p),
      .s      (ctrl_s),
      .preset (ctrl_preset),
      .sel    (ctrl_sel),
      .pfd_en (ctrl_pfd_en),
      .lock   (ctrl_lock)
  );

  assign sda = !(sda_drive_low || sda_low);

  // ---------------------------------------------------------------------------
  // Step mode: the logic's outputs replaced by fixed settings
  // ---------------------------------------------------------------------------

  int  step_mode = 0;
  int  step_band, step_code;
  real step_vstart, step_error;
  logic step_enable = 1'b0;

  assign band   = step_mode != 0 ? step_band[2:0] : ctrl_band;
  assign code   = step_mode != 0 ? step_code[5:0] : ctrl_code;
  assign p      = step_mode != 0 ? 4'd8           : ctrl_p;
  assign s      = step_mode != 0 ? 3'd0           : ctrl_s;
  assign preset = step_mode != 0 ? 1'b0           : ctrl_preset;
  assign sel    = step_mode != 0 ? 2'b01          : ctrl_sel;
  assign pfd_en = step_mode != 0 ? step_enable    : ctrl_pfd_en;
  assign lock   = step_mode != 0 ? 1'b0           : ctrl_lock;

  // ---------------------------------------------------------------------------
  // Bias
  // ---------------------------------------------------------------------------

  logic bias_ready = 1'b0;
  real  vcal;

  always_comb
    case (sel)
      2'b00:   vcal = bias_ready ? vcal_lo  : 0.0;
      2'b10:   vcal = bias_ready ? vcal_hi  : 0.0;
      default: vcal = bias_ready ? vcal_mid : 0.0;
    endcase

  // ---------------------------------------------------------------------------
  // Filter and tuning lag, exact update
  // ---------------------------------------------------------------------------

  vector4 x = '{0.0, 0.0, 0.0, 0.0};
  real    vctrl = 0.0;
  real    vtune = 0.0;            // vctrl as the ring's starving gates follow it, V
  real    updated = 0.0;          // time of the state x, s
  real    pump_current = 0.0;     // held since updated, A
  real    switched = 0.0;         // pump current less leakage, A
  real    pulse_charge = 0.0;     // switched charge since the pulse began, C
  real    held_vcal = 0.0;
  logic   held_preset = 1'b0;

  function automatic real now_s();
    return $realtime * UNIT;
  endfunction

  logic ready = 1'b0;

  function automatic void advance();
    real t;
    if (!ready) return;
    t = now_s();
    if (t > updated) begin
      pulse_charge += switched * (t - updated);
      x = loop_step(x, t - updated, pump_current, c1, r1, c2, r3, c3,
                    held_preset ? 1.0 / preset_ohm : 0.0, held_vcal, vco_pole);
      updated = t;
      vctrl = x[2];
      vtune = x[3];
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Pump
  // ---------------------------------------------------------------------------

  logic up = 1'b0;
  logic dn = 1'b0;
  real  overlap_current = 0.0;    // while up and dn are both high, A

  function automatic real unit_current(input real currents [16], input real vout);
    real clipped;
    clipped = vout < pump_vout[0] ? pump_vout[0]
            : vout > pump_vout[pump_points - 1] ? pump_vout[pump_points - 1] : vout;
    return interpolate(pump_vout, currents, pump_points, clipped);
  endfunction

  // Net charge of one cycle at the phase error, from the fitted table: linear
  // in the error within each code and in the code between the two codes.
  function automatic real cycle_charge(input real error);
    real low, high;
    low  = interpolate(charge_error[0], charge_q[0], charge_points, error);
    high = interpolate(charge_error[1], charge_q[1], charge_points, error);
    return low + (high - low) * real'(int'(code) - charge_code[0])
                 / real'(charge_code[1] - charge_code[0]);
  endfunction

  // The pump drives its DC current while one switch is on, and during the
  // reset overlap whatever brings the pulse to the table's charge. The edges
  // lose charge that current times width does not see, and unequally on the
  // two sides.
  function automatic void set_pump();
    if (!ready) return;
    if (up && dn)
      switched = overlap_current;
    else
      switched = real'(code) * ((up ? unit_current(pump_up, x[1]) : 0.0)
                              - (dn ? unit_current(pump_dn, x[1]) : 0.0));
    pump_current = switched + unit_current(pump_leak, x[1]);
  endfunction

  always @(code, preset, vcal) begin
    advance();
    held_preset = preset;
    held_vcal   = vcal;
    set_pump();
  end

  // ---------------------------------------------------------------------------
  // Vco
  // ---------------------------------------------------------------------------

  // A band left out of tune_mask ends the run, and the bench measures it and
  // runs again.
  function automatic real band_frequency(input int set, input int k, input real v);
    real xs [16], ys [16];
    if (!tune_mask[k]) begin
      $display("MISSING BAND %0d", k);
      $fatal(1, "band without a tuning table");
    end
    for (int i = 0; i < 16; i++) begin
      xs[i] = tune_vctrl[set][k][i];
      ys[i] = tune_hz[set][k][i];
    end
    return interpolate(xs, ys, tune_points, v);
  endfunction

  // Tables A and B blended by drift, then scaled by tune_scale; the floor keeps
  // the extended end segment from reaching zero far below the window.
  function automatic real vco_frequency(input int k, input real v);
    real f;
    f = ((1.0 - drift) * band_frequency(0, k, v) + drift * band_frequency(1, k, v)) * tune_scale;
    return f < 10e6 ? 10e6 : f;
  endfunction

  real vco_period = 0.0;           // s

  // ---------------------------------------------------------------------------
  // Divider, N = 2P + S taken at the output edge
  // ---------------------------------------------------------------------------

  int  count = 0;
  int  modulus = 16;
  real divider_edge = 0.0;

  task automatic vco_edge();
    count++;
    if (count >= modulus) begin
      count   = 0;
      modulus = 2 * int'(p) + int'(s);
      if (modulus < 2) modulus = 2;
      if (!divclk_stop) divclk = 1'b1;
    end else if (count == modulus / 2) begin
      divclk = 1'b0;
    end
  endtask

  logic vco_run = 1'b0;

  // Each period is set by the lagged vctrl at the edge that starts it.
  initial begin
    real next, change;
    wait (vco_run);
    forever begin
      advance();
      next = 1.0 / vco_frequency(int'(band), vtune);
      if (lock && vco_period > 0.0) begin
        change = (next - vco_period) / vco_period;
        if (change > GLITCH_BOUND || change < -GLITCH_BOUND)
          flag($sformatf("vco period stepped by %.2f%% while locked", 100.0 * change));
      end
      vco_period = next;
      #(vco_period / UNIT);
      vco_edge();
    end
  end

  // ---------------------------------------------------------------------------
  // Pfd with reset pulse and lock window
  // ---------------------------------------------------------------------------

  real  reference_edge = 0.0;
  real  phase_error = 0.0;        // divider edge minus reference edge, s
  int   pfd_cycles = 0;
  logic both, either;

  assign both   = up & dn;
  assign either = up | dn;

  always @(posedge refclk) begin
    reference_edge = now_s();
    if (pfd_en) begin
      advance();
      if (!up && !dn) pulse_charge = 0.0;
      up = 1'b1;
      set_pump();
    end
  end

  always @(posedge divclk) begin
    divider_edge = now_s();
    if (pfd_en) begin
      advance();
      if (!up && !dn) pulse_charge = 0.0;
      dn = 1'b1;
      set_pump();
    end
  end

  // The table's charge holds a cycle's leakage, which the model adds apart.
  always @(posedge both) begin
    phase_error = divider_edge - reference_edge;
    pfd_cycles++;
    if (step_mode != 0) $display("EDGE %0d %.6e %.6f", pfd_cycles, phase_error, vctrl);
    advance();
    overlap_current = (cycle_charge(phase_error) - REF_PERIOD * unit_current(pump_leak, x[1])
                       - pulse_charge) / reset_pulse;
    set_pump();
    #(reset_pulse / UNIT);
    advance();
    up = 1'b0;
    dn = 1'b0;
    set_pump();
  end

  always @(negedge pfd_en) begin
    advance();
    up = 1'b0;
    dn = 1'b0;
    lockwin = 1'b0;
    set_pump();
  end

  // The flip-flop samples UP XOR DN a window delay after the first of the two
  // rises, so it flags an error larger than that delay whichever side leads.
  // The delay differs a little with the leading side (fitted on each).
  always @(posedge either) begin
    #((up ? window_late : window_early) / UNIT);
    lockwin = pfd_en & (up ^ dn);
  end

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------

  always #(REF_PERIOD / 2.0 / UNIT) refclk = !refclk;

  // ---------------------------------------------------------------------------
  // Assertions
  // ---------------------------------------------------------------------------

  int assert_failures = 0;

  task automatic flag(input string what);
    assert_failures++;
    $display("ASSERT %.4f us %s", now_s() * 1e6, what);
  endtask

  // Settings frozen while locked. The values before each reference edge are
  // compared, so a change in the same cycle as lock falls is caught too.
  logic [15:0] settings, last_settings = '0;
  logic        last_lock = 1'b0;

  assign settings = {band, code, p, s};

  always @(posedge refclk) begin
    if (settings != last_settings && (lock || last_lock))
      flag($sformatf("band %0d code %0d P %0d S %0d changed while locked", band, code, p, s));
    last_settings = settings;
    last_lock     = lock;
  end

  // settings in range while the loop runs
  always @(posedge refclk)
    if (pfd_en) begin
      if (code < 1 || code > 63) flag($sformatf("pump code %0d out of range", code));
      if (p < 4 || p > 8 || int'(s) >= int'(p) || 2 * int'(p) + int'(s) > 16)
        flag($sformatf("P %0d S %0d out of range", p, s));
    end

  // the kept band must hold the target between its vcal_lo and vcal_hi
  always @(posedge lock) begin
    real target, lowest, highest;
    target  = (2.0 * p + s) / REF_PERIOD;
    lowest  = vco_frequency(int'(band), vcal_lo);
    highest = vco_frequency(int'(band), vcal_hi);
    if (target < lowest || target > highest)
      flag($sformatf("locked on band %0d whose window %.1f to %.1f MHz misses %.1f MHz",
                     band, lowest / 1e6, highest / 1e6, target / 1e6));
  end

  // ---------------------------------------------------------------------------
  // Start-up
  // ---------------------------------------------------------------------------

  initial begin
    string name;
    if (!$value$plusargs("params=%s", name)) begin
      $display("PARAMS ERROR no +params=FILE");
      $fatal(1, "no parameter file");
    end
    read_params(name);
    ready = 1'b1;
    held_vcal = vcal;
    set_pump();

    if ($value$plusargs("step_band=%d", step_band)) begin
      step_mode = 1;
      if (!$value$plusargs("step_code=%d", step_code) ||
          !$value$plusargs("step_vstart=%f", step_vstart) ||
          !$value$plusargs("step_error=%f", step_error))
        $fatal(1, "step mode needs step_code, step_vstart and step_error");
    end
  end

  // bias start-up
  initial begin
    wait (ready);
    #(bias_start / UNIT);
    bias_ready = 1'b1;
    if (step_mode == 0) vco_run = 1'b1;
  end

  // Step mode starts the vco so that its sixteenth edge, at vstart, lands
  // step_error after the reference edge at STEP_EDGE, and enables the pfd
  // 1 ns before that edge.
  initial begin
    real start;
    wait (ready);
    #1;
    if (step_mode != 0) begin
      x = '{step_vstart, step_vstart, step_vstart, step_vstart};
      vctrl = step_vstart;
      vtune = step_vstart;
      count = 0;
      modulus = 16;
      start = STEP_EDGE + step_error - 16.0 / vco_frequency(step_band, step_vstart);
      if (start < 2e-9) $fatal(1, "step start lies before the run");
      #(start / UNIT - 1.0);
      updated = now_s();
      vco_run = 1'b1;
      #((STEP_EDGE - 1e-9 - now_s()) / UNIT);
      step_enable = 1'b1;
    end
  end

endmodule
