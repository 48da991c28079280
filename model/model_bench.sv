// =============================================================================
// model_bench.sv              Calibration and step runs of the model
// =============================================================================

`timescale 1fs / 1fs

module model_bench;

  // ---------------------------------------------------------------------------
  // Two-wire port of the logic
  // ---------------------------------------------------------------------------

  localparam logic [6:0] ADDRESS     = 7'h52;
  localparam logic [7:0] REG_CTRL    = 8'h00;
  localparam logic [7:0] REG_DIVP    = 8'h01;
  localparam logic [7:0] REG_DIVS    = 8'h02;
  localparam logic [7:0] REG_STATUS  = 8'h05;
  localparam logic [7:0] CTRL_START  = 8'h01;
  localparam int         STATUS_LOCK = 0;
  localparam int         STATUS_ERROR = 2;
  localparam real        UNIT        = 1e-15;        // time unit, s
  localparam real        QUARTER     = 625e-9;       // 400 kHz
  localparam real        REFERENCE_HZ = 50e6;

  logic rstn = 1'b0;
  logic scl = 1'b1;
  logic sda_drive_low = 1'b0;
  logic sda, lock;
  real  drift = 0.0;
  real  tune_scale = 1.0;
  logic divclk_stop = 1'b0;

  pll_model dut (
      .rstn         (rstn),
      .scl          (scl),
      .sda_drive_low(sda_drive_low),
      .sda          (sda),
      .lock         (lock),
      .drift        (drift),
      .tune_scale   (tune_scale),
      .divclk_stop  (divclk_stop)
  );

  // ---------------------------------------------------------------------------
  // Two-wire controller
  // ---------------------------------------------------------------------------

  `include "twowire_host.svh"

  // ---------------------------------------------------------------------------
  // Forced neighbour retry
  // ---------------------------------------------------------------------------

  // On the first end count the vco is scaled so that the kept band's end of the
  // window lies 10% short of the target, whatever the band's span at the corner,
  // so the band fails its margin and the search must move to the neighbour.
  localparam real RETRY_SHORT = 0.10;

  int   retry = 0;
  int   divide = 0;
  int   retry_applied = 0;
  logic armed = 1'b0;
  int   end_counts = 0;
  logic at_end = 1'b0;

  logic [1:0] last_sel = 2'b01;

  // an end count starts whenever the preset moves to an end, or to the other end
  always @(posedge dut.refclk) begin
    if (dut.preset && dut.sel != 2'b01 && (!at_end || dut.sel != last_sel)) end_counts++;
    at_end   = dut.preset && dut.sel != 2'b01;
    last_sel = dut.sel;
  end

  initial
    if ($test$plusargs("trace"))
      forever begin
        @(dut.band, dut.sel, dut.preset, dut.pfd_en, dut.lock);
        $display("TRACE %.3f us band %0d sel %0d preset %0d pfd_en %0d lock %0d vctrl %.4f",
                 $realtime * UNIT * 1e6, dut.band, dut.sel, dut.preset, dut.pfd_en, dut.lock,
                 dut.vctrl);
      end

  always @(posedge dut.refclk)
    if (armed && retry != 0 && retry_applied == 0 && dut.preset && dut.sel != 2'b01) begin
      real target_hz, end_hz;
      target_hz = divide * REFERENCE_HZ;
      end_hz = dut.vco_frequency(dut.band, dut.sel == 2'b10 ? dut.vcal_hi : dut.vcal_lo);
      if (dut.sel == 2'b10) tune_scale = tune_scale * (1.0 - RETRY_SHORT) * target_hz / end_hz;
      else                  tune_scale = tune_scale * (1.0 + RETRY_SHORT) * target_hz / end_hz;
      retry_applied = dut.sel == 2'b10 ? 1 : -1;
    end

  // ---------------------------------------------------------------------------
  // Lock watch
  // ---------------------------------------------------------------------------

  real lock_time = -1.0;
  int  lock_rises = 0;
  int  lock_falls = 0;

  always @(posedge lock) begin
    lock_rises++;
    if (lock_time < 0.0) lock_time = $realtime;
  end

  always @(negedge lock) if (lock_rises > 0) lock_falls++;

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    int step_cycles;

    if ($value$plusargs("step_cycles=%d", step_cycles)) begin
      #((115e-9 + step_cycles * 20e-9) / UNIT);
      $display("assert_failures = %0d", dut.assert_failures);
      $finish;
    end else begin
      run_calibration();
    end
  end

  task automatic run_calibration();
    int         no_write;
    real        run_us, hold_us, start_time, scale;
    logic [7:0] status;

    if (!$value$plusargs("divide=%d", divide)) $fatal(1, "no +divide=N");
    if ($value$plusargs("tune_scale=%f", scale)) tune_scale = scale;
    if (!$value$plusargs("run_us=%f", run_us)) run_us = 40.0;
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 4.0;
    void'($value$plusargs("retry=%d", retry));
    no_write = $test$plusargs("no_write") ? 1 : 0;

    #(500e-9 / UNIT);
    rstn = 1'b1;
    start_time = $realtime;
    if (no_write == 0) begin
      #(1e-6 / UNIT);
      write_register(REG_DIVP, 8'(divide / 2));
      write_register(REG_DIVS, 8'(divide % 2));
      lock_time = -1.0;
      lock_rises = 0;
      lock_falls = 0;
      write_register(REG_CTRL, CTRL_START);
      end_counts = 0;
      armed = 1'b1;
      start_time = byte_end;
    end

    wait (lock_time >= 0.0 || ($realtime - start_time) * UNIT > run_us * 1e-6);
    if (lock_time >= 0.0) #(hold_us * 1e-6 / UNIT);
    read_register(REG_STATUS, status);

    $display("locked = %0d", lock_time >= 0.0 ? 1 : 0);
    $display("lock_us = %.4f", lock_time >= 0.0 ? (lock_time - start_time) * UNIT * 1e6 : -1.0);
    $display("divide = %0d", 2 * dut.p + dut.s);
    $display("band = %0d", dut.band);
    $display("code = %0d", dut.code);
    $display("vlock = %.5f", dut.vctrl);
    $display("error = %0d", status[STATUS_ERROR]);
    $display("status = %0d", status);
    $display("lock_falls = %0d", lock_falls);
    $display("retry_applied = %0d", retry_applied);
    $display("end_counts = %0d", end_counts);
    $display("bus_errors = %0d", bus_nacks);
    $display("assert_failures = %0d", dut.assert_failures);
    $finish;
  endtask

endmodule
