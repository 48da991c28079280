// ==============================================================================
// logic_bench.sv              Self-checking cases of the logic around the model
// ==============================================================================

`timescale 1fs / 1fs

module logic_bench;

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam logic [6:0] ADDRESS      = 7'h52;
    localparam logic [7:0] REG_CTRL     = 8'h00;
    localparam logic [7:0] REG_DIVP     = 8'h01;
    localparam logic [7:0] REG_DIVS     = 8'h02;
    localparam logic [7:0] REG_BAND     = 8'h03;
    localparam logic [7:0] REG_PUMP     = 8'h04;
    localparam logic [7:0] REG_STATUS   = 8'h05;
    localparam logic [7:0] REG_COUNT0   = 8'h06;
    localparam logic [7:0] REG_COUNT1   = 8'h07;
    localparam logic [7:0] REG_ID       = 8'h0F;

    localparam logic [7:0] CTRL_START   = 8'h01;
    localparam logic [7:0] CTRL_AUTO    = 8'h02;
    localparam logic [7:0] CTRL_FORCE   = 8'h04;
    localparam logic [7:0] CTRL_SOFT    = 8'h08;
    localparam logic [7:0] IDENTIFIER   = 8'hC1;

    localparam int  ERROR_DIVIDE        = 1;
    localparam int  ERROR_BANDS         = 2;
    localparam int  ERROR_GAIN          = 3;
    localparam int  ERROR_NO_DIVCLK     = 4;
    localparam int  ERROR_RETRY         = 5;

    localparam logic [1:0] VCAL_LO      = 2'b00;
    localparam logic [1:0] VCAL_MID     = 2'b01;
    localparam logic [1:0] VCAL_HI      = 2'b10;

    localparam real UNIT                = 1e-15;
    localparam real REF_PERIOD          = 20e-9;
    localparam real QUARTER             = 625e-9;
    localparam real LOCK_LIMIT_US       = 25.0;
    localparam real WINDOW_LOW          = 0.40;
    localparam real WINDOW_HIGH         = 1.30;
    localparam real RUNAWAY_ERROR       = 2e-9;
    localparam int  RUNAWAY_CYCLES      = 12;
    localparam int  COUNT_TOLERANCE     = 2;
    localparam int  BIAS_WAIT_CYCLES    = 64;
    localparam int  SHORT_WINDOW        = 32;
    localparam int  LONG_WINDOW         = 128;
    localparam int  DROP_CYCLES         = 20;
    localparam int  RECORDS             = 64;

    // --------------------------------------------------------------------------
    // Model
    // --------------------------------------------------------------------------

    logic rstn          = 1'b0;
    logic scl           = 1'b1;
    logic sda_drive_low = 1'b0;
    logic sda;
    logic lock;
    real  drift         = 0.0;
    real  tune_scale    = 1.0;
    logic divclk_stop   = 1'b0;

    pll_model dut (
        .rstn          (rstn),
        .scl           (scl),
        .sda_drive_low (sda_drive_low),
        .sda           (sda),
        .lock          (lock),
        .drift         (drift),
        .tune_scale    (tune_scale),
        .divclk_stop   (divclk_stop)
    );

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    string case_name;
    int    checks   = 0;
    int    failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("figure %s_%s = %.4f", case_name, name, value);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge dut.refclk);
    endtask

    task automatic microseconds(input real span);
        #(span * 1e-6 / UNIT);
    endtask

    // --------------------------------------------------------------------------
    // Two-wire controller
    // --------------------------------------------------------------------------

    `include "twowire_host.svh"

    // Tasks are inlined at every call, and the register access alone made
    // about 50 copies in the cases. One process therefore runs every
    // register access for its caller.
    localparam int BUS_WRITE = 0;
    localparam int BUS_PAIR  = 1;
    localparam int BUS_READ  = 2;

    int         bus_kind;
    logic [7:0] bus_address;
    logic [7:0] bus_first;
    logic [7:0] bus_second;
    int         bus_count;
    logic [7:0] bus_values [4];
    event       bus_request;
    event       bus_done;

    task automatic bus_transfer(input int kind, input logic [7:0] address, input logic [7:0] first,
                                input logic [7:0] second, input int count);
        bus_kind    = kind;
        bus_address = address;
        bus_first   = first;
        bus_second  = second;
        bus_count   = count;
        -> bus_request;
        @(bus_done);
    endtask

    task automatic host_write(input logic [7:0] address, input logic [7:0] value);
        bus_transfer(BUS_WRITE, address, value, 8'd0, 0);
    endtask

    task automatic host_write_pair(input logic [7:0] address, input logic [7:0] first,
                                   input logic [7:0] second);
        bus_transfer(BUS_PAIR, address, first, second, 0);
    endtask

    task automatic host_read_many(input logic [7:0] address, input int count,
                                  output logic [7:0] values [4]);
        bus_transfer(BUS_READ, address, 8'd0, 8'd0, count);
        values = bus_values;
    endtask

    task automatic host_read(input logic [7:0] address, output logic [7:0] value);
        bus_transfer(BUS_READ, address, 8'd0, 8'd0, 1);
        value = bus_values[0];
    endtask

    initial forever begin
        @(bus_request);
        case (bus_kind)
            BUS_WRITE: write_register(bus_address, bus_first);
            BUS_PAIR:  write_pair(bus_address, bus_first, bus_second);
            default:   read_registers(bus_address, bus_count, bus_values);
        endcase
        -> bus_done;
    end

    // --------------------------------------------------------------------------
    // Count records
    // --------------------------------------------------------------------------

    int         record_count = 0;
    int         record_band  [RECORDS];
    logic [1:0] record_sel   [RECORDS];
    bit         record_long  [RECORDS];
    int         record_value [RECORDS];
    int         count_misses = 0;
    int         restarts     = 0;
    real        start_time   = 0.0;
    real        lock_time    = -1.0;
    int         lock_rises   = 0;
    int         lock_falls   = 0;
    int         window_flags = 0;

    function automatic real vcal_of(input logic [1:0] sel);
        return sel == VCAL_LO ? dut.vcal_lo : sel == VCAL_HI ? dut.vcal_hi : dut.vcal_mid;
    endfunction

    // Every count is held against the model's own vco frequency at the
    // end of its window, with the divider at N = 8. Records restart with
    // each calibration, including one that auto-recalibration starts.
    bit start_pending = 0;
    int record_start_band = 4;

    always @(posedge dut.refclk) begin
        if (dut.ctrl.restart) begin
            restarts++;
            start_time    = $realtime;
            start_pending = 1;
        end
        if (dut.ctrl.count_clear) begin
            record_count      = 0;
            record_start_band = int'(dut.ctrl.band_written);
            lock_time         = -1.0;
            if (!start_pending) start_time = $realtime;
            start_pending = 0;
        end
        if (dut.ctrl.count_done && record_count < RECORDS) begin
            real expected;
            int  window;
            window   = dut.ctrl.counter.long_held ? LONG_WINDOW : SHORT_WINDOW;
            expected = dut.vco_frequency(int'(dut.ctrl.band), dut.vctrl) / 8.0 * window * REF_PERIOD;
            record_band[record_count]  = int'(dut.ctrl.band);
            record_sel[record_count]   = dut.ctrl.sel;
            record_long[record_count]  = dut.ctrl.counter.long_held;
            record_value[record_count] = int'(dut.ctrl.counter.value);
            if (real'(record_value[record_count]) > expected + COUNT_TOLERANCE ||
                real'(record_value[record_count]) < expected - COUNT_TOLERANCE) begin
                count_misses++;
                $display("FAIL %s: count %0d of band %0d reads %0d against %.1f", case_name,
                         record_count, record_band[record_count], record_value[record_count],
                         expected);
            end
            record_count++;
        end
        if (dut.lockwin) window_flags++;
    end

    always @(posedge rstn) begin
        start_time    = $realtime;
        start_pending = 1;
    end

    real release_time = -1.0;

    always @(posedge dut.ctrl.pfd_en) release_time = $realtime;

    always @(posedge lock) begin
        lock_rises++;
        if (lock_time < 0.0) lock_time = $realtime;
    end

    always @(negedge lock) lock_falls++;

    function automatic real lock_us();
        return lock_time < 0.0 ? -1.0 : (lock_time - start_time) * UNIT * 1e6;
    endfunction

    // --------------------------------------------------------------------------
    // Outputs frozen while locked, lock never high off frequency
    // --------------------------------------------------------------------------

    logic [19:0] settings_last   = '0;
    logic        lock_last       = 1'b0;
    int          frozen_breaks   = 0;
    int          window_breaks   = 0;
    int          runaway_cycles  = 0;
    int          runaway_breaks  = 0;
    real         locked_vmin     = 10.0;
    real         locked_vmax     = -10.0;

    always @(negedge dut.refclk) begin
        logic [19:0] settings;
        settings = {dut.ctrl.band, dut.ctrl.code, dut.ctrl.p, dut.ctrl.s,
                    dut.ctrl.preset, dut.ctrl.sel, dut.ctrl.pfd_en};
        if (settings != settings_last && (lock_last || lock) && rstn) begin
            frozen_breaks++;
            $display("FAIL %s: an output moved with lock high", case_name);
        end
        settings_last = settings;
        lock_last     = lock;

        if (lock) begin
            if (dut.vctrl < locked_vmin) locked_vmin = dut.vctrl;
            if (dut.vctrl > locked_vmax) locked_vmax = dut.vctrl;
            if (dut.vctrl < WINDOW_LOW || dut.vctrl > WINDOW_HIGH) window_breaks++;
            if (dut.phase_error > RUNAWAY_ERROR || dut.phase_error < -RUNAWAY_ERROR) runaway_cycles++;
            else runaway_cycles = 0;
            if (runaway_cycles == RUNAWAY_CYCLES) begin
                runaway_breaks++;
                $display("FAIL %s: lock high for %0d cycles with the phase error above %.1f ns",
                         case_name, RUNAWAY_CYCLES, RUNAWAY_ERROR * 1e9);
            end
        end else begin
            runaway_cycles = 0;
        end
    end

    // --------------------------------------------------------------------------
    // Calibration replay
    // --------------------------------------------------------------------------

    // Steps 3 to 6 of the calibration replayed on the recorded counts. The
    // replay gives the band, code or error that the logic must end with.
    int replay_band;
    int replay_code;
    int replay_error;
    int replay_retries;
    int replay_used;
    int replay_start;

    function automatic bit record_is(input int index, input int band, input bit long_window,
                                     input logic [1:0] sel);
        return index < record_count && record_band[index] == band
            && record_long[index] == long_window && record_sel[index] == sel;
    endfunction

    task automatic replay(input int n);
        int  index, trial, b, low, high, kept, mid, end_count, neighbour, difference, code;
        bit  have_high, side_high, accepted;
        int  target_short, target_long;

        target_short   = SHORT_WINDOW / 8 * n;
        target_long    = LONG_WINDOW / 8 * n;
        replay_band    = -1;
        replay_code    = -1;
        replay_error   = 0;
        replay_retries = 0;
        replay_start   = -1;
        index          = 0;

        // A band other than 4 in BAND at start is counted first, at vcal_mid
        // and at the end towards the target, and kept if it passes step 5.
        accepted = 0;
        if (record_start_band != 4) begin
            kept = record_start_band;
            if (!record_is(0, kept, 1, VCAL_MID)) begin
                check(0, $sformatf("starting band %0d is not counted first", kept));
                replay_used = 0;
                return;
            end
            mid       = record_value[0];
            side_high = target_long > mid;
            if (!record_is(1, kept, 1, side_high ? VCAL_HI : VCAL_LO)) begin
                check(0, $sformatf("end count of starting band %0d is missing", kept));
                replay_used = 1;
                return;
            end
            end_count    = record_value[1];
            index        = 2;
            accepted     = side_high ? 20 * target_long <= 19 * end_count
                                     : 20 * target_long >= 21 * end_count;
            replay_start = accepted;
        end

        if (!accepted) begin
            // step 3
            trial = 4;
            for (int step = 0; step < 3; step++) begin
                if (!record_is(index, trial, step == 2, VCAL_MID)) begin
                    check(0, $sformatf("search count %0d is not band %0d at vcal_mid", step, trial));
                    replay_used = index;
                    return;
                end
                if (step == 0) trial = record_value[index] <= target_short ? 6 : 2;
                else if (step == 1) trial = record_value[index] <= target_short ? trial + 1 : trial - 1;
                index++;
            end
            index--;
            b = record_value[index] <= target_long ? trial : trial - 1;
            have_high = 0;
            if (b == trial) begin
                low = record_value[index];
            end else begin
                high = record_value[index];
                have_high = 1;
            end
            index++;

            // step 4
            if (b == 7) begin
                kept = 7;
                mid  = low;
            end else begin
                if (!record_is(index, have_high ? b : b + 1, 1, VCAL_MID)) begin
                    check(0, $sformatf("step 4 does not count band %0d", have_high ? b : b + 1));
                    replay_used = index;
                    return;
                end
                if (have_high) low = record_value[index];
                else high = record_value[index];
                have_high = 1;
                index++;
                kept = 2 * target_long <= low + high ? b : b + 1;
                mid  = kept == b ? low : high;
            end

            // step 5 and its one retry
            accepted = 0;
            while (!accepted) begin
                side_high = target_long > mid;
                if (!record_is(index, kept, 1, side_high ? VCAL_HI : VCAL_LO)) begin
                    check(0, $sformatf("end count of band %0d is missing", kept));
                    replay_used = index;
                    return;
                end
                end_count = record_value[index];
                index++;
                accepted = side_high ? 20 * target_long <= 19 * end_count
                                     : 20 * target_long >= 21 * end_count;
                if (accepted) break;
                if (replay_retries == 1) begin
                    replay_error = ERROR_RETRY;
                    replay_used  = index;
                    return;
                end
                if ((side_high && kept == 7) || (!side_high && kept == 0)) begin
                    replay_error = ERROR_BANDS;
                    replay_used  = index;
                    return;
                end
                replay_retries = 1;
                neighbour = side_high ? kept + 1 : kept - 1;
                if (neighbour == b) begin
                    mid = low;
                end else if (neighbour == b + 1 && have_high) begin
                    mid = high;
                end else begin
                    if (!record_is(index, neighbour, 1, VCAL_MID)) begin
                        check(0, $sformatf("retry band %0d has no vcal_mid count", neighbour));
                        replay_used = index;
                        return;
                    end
                    mid = record_value[index];
                    index++;
                end
                kept = neighbour;
            end
        end

        // step 6
        difference  = end_count > mid ? end_count - mid : mid - end_count;
        replay_used = index;
        replay_band = kept;
        if (difference == 0) begin
            replay_error = ERROR_GAIN;
            return;
        end
        code = (2 * dut.ctrl.GAIN * n + difference) / (2 * difference);
        if (code < 1 || code > 63) replay_error = ERROR_GAIN;
        else replay_code = code;
    endtask

    // --------------------------------------------------------------------------
    // Calibration runs
    // --------------------------------------------------------------------------

    task automatic reset_release();
        rstn = 1'b0;
        microseconds(0.5);
        rstn = 1'b1;
    endtask

    task automatic set_channel(input int n);
        host_write_pair(REG_DIVP, 8'(n / 2), 8'(n % 2));
    endtask

    // Waits for the sequencer to finish and then for lock, and holds the
    // outcome against the replay of its own counts.
    task automatic settle_run(input int n, input int expect_error, input bit expect_lock);
        int bound;
        bound = 0;
        while (!dut.ctrl.busy && bound < 10) begin
            cycles(1);
            bound++;
        end
        bound = 0;
        while (dut.ctrl.busy && bound < 2000) begin
            cycles(1);
            bound++;
        end
        check(!dut.ctrl.busy, "sequencer still busy after 2000 cycles");
        if (expect_lock && !dut.ctrl.error) begin
            bound = 0;
            while (!lock && bound < 1000) begin
                cycles(1);
                bound++;
            end
        end

        // an illegal divider or a dead divider leaves no counts to replay
        if (expect_error == ERROR_DIVIDE || expect_error == ERROR_NO_DIVCLK) begin
            check(int'(dut.ctrl.error_code) == expect_error,
                  $sformatf("error code %0d where the case expects %0d", dut.ctrl.error_code, expect_error));
            check(!dut.ctrl.pfd_en && !lock, "loop released after an error");
            return;
        end

        replay(n);
        check(replay_used == record_count,
              $sformatf("%0d counts taken where the plan needs %0d", record_count, replay_used));
        check(int'(dut.ctrl.error_code) == replay_error,
              $sformatf("error code %0d where the counts give %0d", dut.ctrl.error_code, replay_error));
        check(int'(dut.ctrl.error_code) == expect_error,
              $sformatf("error code %0d where the case expects %0d", dut.ctrl.error_code, expect_error));
        if (replay_error == 0 && expect_error == 0) begin
            check(int'(dut.ctrl.band) == replay_band,
                  $sformatf("band %0d where the counts give %0d", dut.ctrl.band, replay_band));
            check(int'(dut.ctrl.code) == replay_code,
                  $sformatf("code %0d where the counts give %0d", dut.ctrl.code, replay_code));
            check(2 * int'(dut.ctrl.p) + int'(dut.ctrl.s) == n, "P and S not applied");
            check(dut.ctrl.pfd_en && !dut.ctrl.preset, "loop not released");
        end
        if (expect_error != 0) begin
            check(!dut.ctrl.pfd_en, "pfd enabled after an error");
            check(!lock, "lock high after an error");
        end
        if (expect_lock) begin
            check(lock, "no lock");
            check(lock_us() > 0.0 && lock_us() <= LOCK_LIMIT_US,
                  $sformatf("lock after %.2f us", lock_us()));
        end
    endtask

    // settle with its replay made 45 copies in one coroutine that took g++
    // minutes to build, so one process runs settle_run for every caller.
    int   settle_n;
    int   settle_error;
    bit   settle_lock;
    event settle_request;
    event settle_done;

    task automatic settle(input int n, input int expect_error, input bit expect_lock);
        settle_n     = n;
        settle_error = expect_error;
        settle_lock  = expect_lock;
        -> settle_request;
        @(settle_done);
    endtask

    initial forever begin
        @(settle_request);
        settle_run(settle_n, settle_error, settle_lock);
        -> settle_done;
    end

    task automatic calibrate(input int n, input logic [7:0] mode, input int expect_error);
        set_channel(n);
        host_write(REG_CTRL, mode | CTRL_START);
        settle(n, expect_error, expect_error == 0);
    endtask

    // The new tuning scale is applied only once start has cleared lock, so
    // the model never sees a frequency step with lock high.
    task automatic calibrate_scaled(input int n, input real scale, input int expect_error);
        set_channel(n);
        fork
            host_write(REG_CTRL, CTRL_START);
            begin
                @(posedge dut.refclk iff dut.ctrl.restart);
                cycles(2);
                tune_scale = scale;
            end
        join
        settle(n, expect_error, expect_error == 0);
    endtask

    // tune_scale that puts the target at ratio times band k's vcal_mid frequency
    function automatic real scale_for(input int n, input int k, input real ratio);
        return n / REF_PERIOD / (ratio * dut.vco_frequency(k, dut.vcal_mid) / tune_scale);
    endfunction

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    task automatic case_typical();
        logic [7:0] status, value;
        logic [7:0] values [4];
        reset_release();
        settle(16, 0, 1);
        figure("release_cycles", (release_time - start_time) * UNIT / REF_PERIOD);
        figure("lock_cycles", lock_us() * 1e-6 / REF_PERIOD);
        figure("band", dut.ctrl.band);
        figure("code", dut.ctrl.code);
        microseconds(2.0);
        host_read(REG_STATUS, status);
        check(status == 8'h03, $sformatf("STATUS reads %02h locked", status));
        host_read_many(REG_BAND, 2, values);
        check(values[0] == {5'd0, dut.ctrl.band}, "BAND does not read the chosen band");
        check(values[1] == {2'd0, dut.ctrl.code}, "PUMP does not read the pump code");
        host_read_many(REG_COUNT0, 2, values);
        check({values[1], values[0]} == 16'(record_value[record_count - 1]),
              "COUNT does not read the last count");
        host_read(REG_ID, value);
        check(value == IDENTIFIER, "ID");
    endtask

    task automatic case_channels();
        reset_release();
        settle(16, 0, 1);
        for (int n = 8; n <= 16; n++) begin
            calibrate(n, 8'h00, 0);
            figure($sformatf("band_%0d", n), dut.ctrl.band);
            figure($sformatf("code_%0d", n), dut.ctrl.code);
            figure($sformatf("lock_us_%0d", n), lock_us());
        end
    endtask

    // N = 8 on tables at half frequency puts the lock point on the same band
    // and voltage as N = 16, with half the gain, so equal loop gain
    // Icp Kvco / N needs equal codes.
    task automatic case_gain_equal();
        int  code16, code8;
        real ratio;
        reset_release();
        settle(16, 0, 1);
        code16 = int'(dut.ctrl.code);
        calibrate_scaled(8, 0.5, 0);
        code8 = int'(dut.ctrl.code);
        ratio = real'(code8) / real'(code16);
        figure("code_16", code16);
        figure("code_8", code8);
        figure("gain_ratio", ratio);
        check(code8 >= code16 - 1 && code8 <= code16 + 1,
              $sformatf("code %0d at N = 8 against %0d at N = 16", code8, code16));
    endtask

    // P = 6, S = 4 to P = 8, S = 0 passes through N = 20 if DIVP acts at once
    task automatic case_locked_write();
        logic [15:0] settings_held;
        reset_release();
        settle(16, 0, 1);
        host_write_pair(REG_DIVP, 8'd6, 8'd4);
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        settings_held = {dut.ctrl.band, dut.ctrl.code, dut.ctrl.p, dut.ctrl.s};
        host_write(REG_DIVP, 8'd8);
        microseconds(5.0);
        check({dut.ctrl.band, dut.ctrl.code, dut.ctrl.p, dut.ctrl.s} == settings_held,
              "a DIVP write moved the divider while locked");
        check(lock, "lock lost on a DIVP write");
        host_write(REG_DIVS, 8'd0);
        microseconds(5.0);
        check({dut.ctrl.band, dut.ctrl.code, dut.ctrl.p, dut.ctrl.s} == settings_held,
              "a DIVS write moved the divider while locked");
        check(lock, "lock lost on a DIVS write");
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        check(dut.ctrl.p == 4'd8 && dut.ctrl.s == 3'd0, "new P and S not applied at start");
    endtask

    task automatic case_no_divclk();
        real waited;
        divclk_stop = 1'b1;
        reset_release();
        settle(16, ERROR_NO_DIVCLK, 0);
        waited = ($realtime - start_time) * UNIT / REF_PERIOD;
        figure("error_cycles", waited);
        check(waited < BIAS_WAIT_CYCLES + 2 * SHORT_WINDOW + 40,
              $sformatf("no-divclk error after %.0f cycles", waited));
        divclk_stop = 1'b0;
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);

        // divider lost in the end count
        fork
            begin
                wait (dut.ctrl.preset && dut.ctrl.sel != VCAL_MID);
                divclk_stop = 1'b1;
            end
            begin
                host_write(REG_CTRL, CTRL_START);
                settle(16, ERROR_NO_DIVCLK, 0);
            end
        join
        divclk_stop = 1'b0;
    endtask

    // Band 7 at vcal_hi 10% below the target, then band 0 at vcal_lo 10%
    // above it.
    task automatic case_failed_search();
        logic [7:0] status;
        real slow, fast;
        reset_release();
        settle(16, 0, 1);
        slow = 16.0 / REF_PERIOD / (1.1 * dut.vco_frequency(7, dut.vcal_hi));
        fast = 16.0 / REF_PERIOD / (0.9 * dut.vco_frequency(0, dut.vcal_lo));
        calibrate_scaled(16, slow, ERROR_BANDS);
        host_read(REG_STATUS, status);
        check(status == {1'b0, 3'(ERROR_BANDS), 4'b0100},
              $sformatf("STATUS reads %02h after a slow vco", status));
        calibrate_scaled(16, fast, ERROR_BANDS);
        check(lock_rises == 1, "lock rose during a failed calibration");
    endtask

    task automatic case_illegal_divide();
        int p_values [4] = '{9, 5, 8, 3};
        int s_values [4] = '{0, 5, 1, 0};
        reset_release();
        settle(16, 0, 1);
        for (int i = 0; i < 4; i++) begin
            host_write(REG_DIVP, 8'(p_values[i]));
            host_write(REG_DIVS, 8'(s_values[i]));
            host_write(REG_CTRL, CTRL_START);
            cycles(20);
            check(dut.ctrl.error && dut.ctrl.error_code == 3'(ERROR_DIVIDE),
                  $sformatf("P %0d S %0d not refused", p_values[i], s_values[i]));
            check(!dut.ctrl.pfd_en && !lock, "loop released on an illegal divider");
        end
        calibrate(12, 8'h00, 0);
    endtask

    task automatic case_forced_band();
        reset_release();
        settle(16, 0, 1);
        host_write(REG_CTRL, CTRL_FORCE);
        host_write(REG_BAND, 8'(dut.ctrl.band));
        host_write(REG_PUMP, 8'd20);
        host_write(REG_CTRL, CTRL_FORCE | CTRL_START);
        cycles(200);
        check(dut.ctrl.code == 6'd20 && dut.ctrl.pfd_en, "forced band and code not applied");
        check(record_count == 0, "counts taken with force band");
        host_write(REG_PUMP, 8'd0);
        host_write(REG_CTRL, CTRL_FORCE | CTRL_START);
        cycles(200);
        check(dut.ctrl.error && dut.ctrl.error_code == 3'(ERROR_GAIN) && !dut.ctrl.pfd_en,
              "pump code 0 not refused");
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
    endtask

    // The band that the search chose, written to BAND, is kept after its
    // own two counts. BAND written back to 4 runs the search again.
    task automatic case_start_band();
        int  band_search;
        real lock_search, release_search, release_kept;
        reset_release();
        settle(16, 0, 1);
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        band_search    = int'(dut.ctrl.band);
        lock_search    = lock_us();
        release_search = (release_time - start_time) * UNIT / REF_PERIOD;

        host_write(REG_BAND, 8'(band_search));
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        release_kept = (release_time - start_time) * UNIT / REF_PERIOD;
        figure("band", dut.ctrl.band);
        figure("lock_us", lock_us());
        figure("search_lock_us", lock_search);
        figure("kept_release_cycles", release_kept);
        check(replay_start == 1 && record_count == 2, "starting band not kept after its two counts");
        check(int'(dut.ctrl.band) == band_search,
              $sformatf("band %0d where the search chose %0d", dut.ctrl.band, band_search));

        // The kept band's vcal_mid count stands in for the search's three
        // counts and step 4, so the loop is released at least the three
        // search windows sooner.
        check(release_search - release_kept >= 2 * SHORT_WINDOW + LONG_WINDOW,
              $sformatf("released after %.0f cycles against %.0f with the search",
                        release_kept, release_search));
        check(lock_us() < lock_search,
              $sformatf("lock after %.2f us against %.2f us with the search", lock_us(), lock_search));

        host_write(REG_BAND, 8'd4);
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        figure("release_cycles", (release_time - start_time) * UNIT / REF_PERIOD);
        figure("search_release_cycles", release_search);
        check(replay_start == -1, "BAND at 4 did not run the search");
    endtask

    // Band 0 as the starting band at N = 16, and band 7 at N = 8, cannot reach
    // the target, so each is dropped after its end count and the search runs.
    task automatic case_start_wrong();
        reset_release();
        settle(16, 0, 1);
        for (int n = 16; n >= 8; n -= 8) begin
            int band_search, band_wrong;

            // The band written for N = 16 would be the starting band at N = 8,
            // so BAND goes back to 4 before the search that sets the reference.
            host_write(REG_BAND, 8'd4);
            calibrate(n, 8'h00, 0);
            band_search = int'(dut.ctrl.band);
            band_wrong  = n == 16 ? 0 : 7;
            check(band_wrong != band_search,
                  $sformatf("the search chose band %0d at N = %0d", band_search, n));
            host_write(REG_BAND, 8'(band_wrong));
            host_write(REG_CTRL, CTRL_START);
            settle(n, 0, 1);
            figure($sformatf("band_%0d", n), dut.ctrl.band);
            figure($sformatf("lock_us_%0d", n), lock_us());
            check(replay_start == 0, $sformatf("starting band %0d kept at N = %0d", band_wrong, n));
            check(int'(dut.ctrl.band) == band_search,
                  $sformatf("band %0d where the search chose %0d", dut.ctrl.band, band_search));
        end
    endtask

    // A band one step too fast: lockwin must flag, lock must drop, and
    // auto-recalibration must find the band below.
    task automatic case_band_too_fast();
        int  band_before, flags_before, falls_before, asserts_before, waited;
        logic [7:0] status;
        reset_release();
        settle(16, 0, 1);
        host_write(REG_CTRL, CTRL_AUTO | CTRL_START);
        settle(16, 0, 1);
        microseconds(2.0);
        band_before    = int'(dut.ctrl.band);
        flags_before   = window_flags;
        falls_before   = lock_falls;
        asserts_before = dut.assert_failures;
        tune_scale = 1.16;
        waited = 0;
        while (lock && waited < 200) begin
            cycles(1);
            waited++;
        end
        figure("drop_cycles", waited);
        check(window_flags > flags_before, "lockwin never flagged");
        check(lock_falls > falls_before && waited <= DROP_CYCLES,
              $sformatf("lock high %0d cycles after the step", waited));
        settle(16, 0, 1);
        figure("band_after", dut.ctrl.band);
        check(int'(dut.ctrl.band) < band_before, "auto-recalibration kept the fast band");
        host_read(REG_STATUS, status);
        check(status[3], "sticky loss of lock not set");
        host_write(REG_STATUS, 8'h08);
        host_read(REG_STATUS, status);
        check(!status[3], "sticky loss of lock not cleared");
        // the step itself is a glitch with lock high, flagged once by the model
        check(dut.assert_failures - asserts_before <= 1, "model assertions after the step");
    endtask

    task automatic case_search_band0();
        reset_release();
        settle(16, 0, 1);
        calibrate_scaled(8, scale_for(8, 0, 0.97), 0);
        check(dut.ctrl.band == 3'd0, $sformatf("band %0d above the target", dut.ctrl.band));
        calibrate_scaled(8, scale_for(8, 0, 1.03), 0);
        check(dut.ctrl.band == 3'd0, $sformatf("band %0d below the target", dut.ctrl.band));
    endtask

    task automatic case_search_band7();
        reset_release();
        settle(16, 0, 1);
        calibrate_scaled(16, scale_for(16, 7, 1.03), 0);
        check(dut.ctrl.band == 3'd7, $sformatf("band %0d at the top", dut.ctrl.band));
    endtask

    // channel at the geometric middle of bands 3 and 4 at vcal_mid
    task automatic case_between_bands();
        reset_release();
        settle(16, 0, 1);
        for (int n = 10; n <= 14; n += 4) begin
            calibrate_scaled(n, scale_for(n, 3, $sqrt(dut.vco_frequency(4, dut.vcal_mid)
                                                      / dut.vco_frequency(3, dut.vcal_mid))), 0);
            figure($sformatf("band_%0d", n), dut.ctrl.band);
            check(dut.ctrl.band == 3'd3 || dut.ctrl.band == 3'd4,
                  $sformatf("band %0d between bands 3 and 4", dut.ctrl.band));
        end
    endtask

    // The vco is slowed by 15% (end count at vcal_hi) or sped up (vcal_lo) at
    // the first end count, then made to miss again at the second.
    int retry_pushes = 0;
    int retry_seen   = 0;
    logic [1:0] sel_last = VCAL_MID;

    always @(posedge dut.refclk) begin
        if (dut.ctrl.preset && dut.ctrl.sel != VCAL_MID && dut.ctrl.sel != sel_last
            && retry_seen < retry_pushes) begin
            if (retry_seen == 0) tune_scale = dut.ctrl.sel == VCAL_HI ? tune_scale * 0.85 : tune_scale * 1.15;
            else tune_scale = dut.ctrl.sel == VCAL_HI ? tune_scale * 0.6 : tune_scale * 1.6;
            retry_seen++;
        end
        sel_last = dut.ctrl.sel;
    end

    // A vco that runs six times faster at vcal_hi gives a count difference
    // above 2 G N at N = 8, so the rounded code is 0 and out of range.
    bit gain_push = 0;

    always @(posedge dut.refclk)
        if (gain_push && dut.ctrl.preset && dut.ctrl.sel == VCAL_HI) begin
            tune_scale = tune_scale * 6.0;
            gain_push  = 0;
        end

    // Pushes relative to the target, whatever the band's span. At each of the
    // first target_pushes end counts the vco is scaled so that the counted
    // band's end lies TARGET_SHORT short of the target, so the band fails its
    // margin; target_gain scales the vco at vcal_hi to ten times the target.
    localparam real TARGET_SHORT = 0.10;
    int   target_pushes = 0;
    int   target_seen   = 0;
    int   target_divide = 16;
    bit   target_gain   = 0;
    logic [1:0] target_sel_last = VCAL_MID;

    always @(posedge dut.refclk) begin
        if (dut.ctrl.preset && dut.ctrl.sel != VCAL_MID && dut.ctrl.sel != target_sel_last
            && target_seen < target_pushes) begin
            real target_hz, end_hz;
            target_hz = target_divide / REF_PERIOD;
            end_hz = dut.vco_frequency(int'(dut.ctrl.band),
                                       dut.ctrl.sel == VCAL_HI ? dut.vcal_hi : dut.vcal_lo);
            tune_scale = dut.ctrl.sel == VCAL_HI ? tune_scale * (1.0 - TARGET_SHORT) * target_hz / end_hz
                                                 : tune_scale * (1.0 + TARGET_SHORT) * target_hz / end_hz;
            target_seen++;
        end
        if (target_gain && dut.ctrl.preset && dut.ctrl.sel == VCAL_HI) begin
            tune_scale = tune_scale * 10.0 * target_divide / REF_PERIOD
                         / dut.vco_frequency(int'(dut.ctrl.band), dut.vcal_hi);
            target_gain = 0;
        end
        target_sel_last = dut.ctrl.sel;
    end

    task automatic case_gain_range_target();
        reset_release();
        settle(16, 0, 1);
        target_divide = 8;
        target_gain   = 1;
        calibrate_scaled(8, scale_for(8, 2, 1.03), ERROR_GAIN);
        check(!target_gain, "no end count at vcal_hi to push");
    endtask

    task automatic case_retry_target();
        reset_release();
        settle(16, 0, 1);
        target_divide = 16;
        target_pushes = 1;
        target_seen   = 0;
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        target_pushes = 0;
        check(target_seen == 1, "no end count to push");
        check(replay_retries == 1, "no neighbour retry");
        figure("lock_us", lock_us());
    endtask

    task automatic case_retry_target_failed();
        reset_release();
        settle(16, 0, 1);
        target_divide = 16;
        target_pushes = 2;
        target_seen   = 0;
        host_write(REG_CTRL, CTRL_START);
        settle(16, ERROR_RETRY, 0);
        target_pushes = 0;
        check(target_seen == 2, "retry end count not pushed");
    endtask

    task automatic case_gain_range();
        reset_release();
        settle(16, 0, 1);
        gain_push = 1;
        calibrate_scaled(8, scale_for(8, 2, 1.03), ERROR_GAIN);
        check(!gain_push, "no end count at vcal_hi to push");
    endtask

    task automatic case_retry();
        reset_release();
        settle(16, 0, 1);
        retry_pushes = 1;
        retry_seen   = 0;
        host_write(REG_CTRL, CTRL_START);
        settle(16, 0, 1);
        retry_pushes = 0;
        check(retry_seen == 1, "no end count to push");
        check(replay_retries == 1, "no neighbour retry");
        figure("lock_us", lock_us());
    endtask

    task automatic case_retry_failed();
        reset_release();
        settle(16, 0, 1);
        retry_pushes = 2;
        retry_seen   = 0;
        host_write(REG_CTRL, CTRL_START);
        settle(16, ERROR_RETRY, 0);
        retry_pushes = 0;
        check(retry_seen == 2, "retry end count not pushed");
    endtask

    // Each leg locks on one table set, drifts slowly to the other with lock
    // high and holds there. The next leg recalibrates on that set and drifts
    // back. A leg must end locked on its calibrated band with no lock fall,
    // and the bench script judges vctrl and the tuning slope from the
    // figures against the case's own tables.
    task automatic case_drift();
        int divides [2] = '{16, 8};
        foreach (divides[i]) begin
            for (int direction = 0; direction < 2; direction++) begin
                real   from, to, vctrl_cal;
                int    n, band_cal, falls_before;
                string leg;
                n    = divides[i];
                from = direction == 0 ? 0.0 : 1.0;
                to   = 1.0 - from;
                leg  = $sformatf("%0d_%0d", n, direction);

                // calibration on the starting set
                if (i == 0 && direction == 0) begin
                    reset_release();
                    settle(16, 0, 1);
                end else begin
                    set_channel(n);
                    fork
                        host_write(REG_CTRL, CTRL_START);
                        begin
                            @(posedge dut.refclk iff dut.ctrl.restart);
                            cycles(2);
                            drift = from;
                        end
                    join
                    settle(n, 0, 1);
                end
                falls_before = lock_falls;
                microseconds(2.0);
                band_cal  = int'(dut.ctrl.band);
                vctrl_cal = dut.vctrl;

                // drift and hold
                locked_vmin = 10.0;
                locked_vmax = -10.0;
                for (int step = 1; step <= 400; step++) begin
                    drift = from + (to - from) * step / 400.0;
                    microseconds(0.1);
                end
                microseconds(5.0);

                figure({"band_", leg}, band_cal);
                figure({"lock_falls_", leg}, lock_falls - falls_before);
                figure({"vctrl_cal_", leg}, vctrl_cal);
                figure({"vctrl_end_", leg}, dut.vctrl);
                figure({"vmin_", leg}, locked_vmin);
                figure({"vmax_", leg}, locked_vmax);
                check(lock, $sformatf("lock low at the end of leg %s", leg));
                check(lock_falls == falls_before,
                      $sformatf("%0d lock falls in leg %s", lock_falls - falls_before, leg));
                check(int'(dut.ctrl.band) == band_cal,
                      $sformatf("band %0d at the end of leg %s, calibrated on band %0d",
                                dut.ctrl.band, leg, band_cal));
            end
        end
    endtask

    task automatic case_soft_reset();
        logic [7:0] status;
        reset_release();
        settle(16, 0, 1);
        host_write(REG_CTRL, CTRL_SOFT);
        settle(16, 0, 1);
        host_read(REG_STATUS, status);
        check(status == 8'h03, $sformatf("STATUS reads %02h after soft reset", status));
        check(restarts == 1, "soft reset did not restart the sequencer");
    endtask

    task automatic case_bus();
        logic [7:0] values [4];
        bit acked;
        reset_release();
        host_read(REG_ID, values[0]);
        check(values[0] == IDENTIFIER, "ID");
        host_write(REG_DIVP, 8'd7);
        host_write(REG_DIVS, 8'd2);
        host_read_many(REG_DIVP, 2, values);
        check(values[0] == 8'd7 && values[1] == 8'd2, "DIVP and DIVS read back");

        // wrong address left unanswered
        bus_start();
        send_byte({7'h21, 1'b0}, acked);
        bus_stop();
        check(!acked, "a foreign address was acknowledged");

        // Spikes of 30 and 50 ns on scl inside a data bit, started 0 to 15 ns
        // after a sampling edge, must not add a bit.
        for (int spike = 0; spike < 2; spike++)
            for (int phase = 0; phase < 4; phase++) begin
                logic [7:0] value;
                value = 8'(16 * spike + 4 * phase + 3);
                bus_start();
                send_byte({ADDRESS, 1'b0}, acked);
                send_byte(REG_BAND, acked);
                for (int i = 7; i >= 0; i--) begin
                    sda_drive_low = !value[i];
                    quarter();
                    scl = 1'b1;
                    quarter();
                    quarter();
                    scl = 1'b0;
                    if (i == 4) begin
                        #(0.2 * QUARTER / UNIT);
                        @(posedge dut.refclk);
                        #((phase * 5e-9 + 1e-12) / UNIT);
                        scl = 1'b1;
                        #((spike == 0 ? 30e-9 : 50e-9) / UNIT);
                        scl = 1'b0;
                    end
                    quarter();
                end
                sda_drive_low = 1'b0;
                quarter();
                scl = 1'b1;
                quarter();
                quarter();
                scl = 1'b0;
                quarter();
                bus_stop();
                check(dut.ctrl.band_written == value[2:0] && acked,
                      $sformatf("write with a %0d ns scl spike at phase %0d ns", spike == 0 ? 30 : 50,
                                5 * phase));
            end
        check(bus_nacks == 0, $sformatf("%0d bytes not acknowledged", bus_nacks));
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    // Each case runs in a process of its own, so that g++ builds twenty
    // coroutines of moderate size instead of one of them all.
    bit case_done = 0;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
        #1;
        case (case_name)
            "typical",
            "channels",
            "gain_equal",
            "locked_write",
            "no_divclk",
            "failed_search",
            "illegal_divide",
            "forced_band",
            "band_too_fast",
            "search_band0",
            "search_band7",
            "between_bands",
            "gain_range",
            "retry",
            "retry_failed",
            "gain_range_target",
            "retry_target",
            "retry_target_failed",
            "drift",
            "soft_reset",
            "bus",
            "start_band",
            "start_wrong":
                wait (case_done);
            default:
                $fatal(1, "unknown case %s", case_name);
        endcase

        check(count_misses == 0, $sformatf("%0d counts off the model's frequency", count_misses));
        check(frozen_breaks == 0, "settings moved with lock high");
        check(window_breaks == 0, $sformatf("lock high for %0d cycles outside the control window", window_breaks));
        check(runaway_breaks == 0, "lock high with the loop off frequency");
        check(bus_nacks == 0, $sformatf("%0d bytes not acknowledged", bus_nacks));
        if (case_name != "band_too_fast")
            check(dut.assert_failures == 0, $sformatf("%0d model assertions", dut.assert_failures));
        $display("assert_failures = %0d", dut.assert_failures);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin #1; if (case_name == "typical")        begin case_typical();        case_done = 1; end end
    initial begin #1; if (case_name == "channels")       begin case_channels();       case_done = 1; end end
    initial begin #1; if (case_name == "gain_equal")     begin case_gain_equal();     case_done = 1; end end
    initial begin #1; if (case_name == "locked_write")   begin case_locked_write();   case_done = 1; end end
    initial begin #1; if (case_name == "no_divclk")      begin case_no_divclk();      case_done = 1; end end
    initial begin #1; if (case_name == "failed_search")  begin case_failed_search();  case_done = 1; end end
    initial begin #1; if (case_name == "illegal_divide") begin case_illegal_divide(); case_done = 1; end end
    initial begin #1; if (case_name == "forced_band")    begin case_forced_band();    case_done = 1; end end
    initial begin #1; if (case_name == "band_too_fast")  begin case_band_too_fast();  case_done = 1; end end
    initial begin #1; if (case_name == "search_band0")   begin case_search_band0();   case_done = 1; end end
    initial begin #1; if (case_name == "search_band7")   begin case_search_band7();   case_done = 1; end end
    initial begin #1; if (case_name == "between_bands")  begin case_between_bands();  case_done = 1; end end
    initial begin #1; if (case_name == "gain_range")     begin case_gain_range();     case_done = 1; end end
    initial begin #1; if (case_name == "retry")          begin case_retry();          case_done = 1; end end
    initial begin #1; if (case_name == "retry_failed")   begin case_retry_failed();   case_done = 1; end end
    initial begin #1; if (case_name == "gain_range_target")   begin case_gain_range_target();   case_done = 1; end end
    initial begin #1; if (case_name == "retry_target")        begin case_retry_target();        case_done = 1; end end
    initial begin #1; if (case_name == "retry_target_failed") begin case_retry_target_failed(); case_done = 1; end end
    initial begin #1; if (case_name == "drift")          begin case_drift();          case_done = 1; end end
    initial begin #1; if (case_name == "soft_reset")     begin case_soft_reset();     case_done = 1; end end
    initial begin #1; if (case_name == "bus")            begin case_bus();            case_done = 1; end end
    initial begin #1; if (case_name == "start_band")     begin case_start_band();     case_done = 1; end end
    initial begin #1; if (case_name == "start_wrong")    begin case_start_wrong();    case_done = 1; end end

endmodule
