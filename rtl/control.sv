// ==============================================================================
// control.sv                  Control logic of the clock IP
// ==============================================================================

module control #(
    // 48 keeps the model's loop bandwidths inside 1.5 to 3 MHz with the phase margin
    // above 55 degrees at every corner (1.52 to 2.70 MHz and 56.5 degrees at ss_hot)
    parameter int         GAIN    = 48,
    parameter logic [6:0] ADDRESS = 7'h52
) (
    input  logic       refclk,
    input  logic       rstn,
    input  logic       scl,
    input  logic       sda_in,
    output logic       sda_low,
    input  logic       divclk,
    input  logic       lockwin,
    output logic [2:0] band,
    output logic [5:0] code,
    output logic [3:0] p,
    output logic [2:0] s,
    output logic       preset,
    output logic [1:0] sel,
    output logic       pfd_en,
    output logic       lock
);

    // --------------------------------------------------------------------------
    // Register map
    // --------------------------------------------------------------------------

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_DIVP   = 8'h01;
    localparam logic [7:0] ADDR_DIVS   = 8'h02;
    localparam logic [7:0] ADDR_BAND   = 8'h03;
    localparam logic [7:0] ADDR_PUMP   = 8'h04;
    localparam logic [7:0] ADDR_STATUS = 8'h05;
    localparam logic [7:0] ADDR_COUNT0 = 8'h06;
    localparam logic [7:0] ADDR_COUNT1 = 8'h07;
    localparam logic [7:0] ADDR_ID     = 8'h0F;

    localparam logic [7:0] IDENTIFIER  = 8'hC1;

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       ref_rstn;

    always_ff @(posedge refclk or negedge rstn)
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};

    assign ref_rstn = reset_sync[1];

    // --------------------------------------------------------------------------
    // Two-wire target
    // --------------------------------------------------------------------------

    logic [7:0] pointer;
    logic       write_strobe;
    // Bits 7 and 6 of a write are reserved in every register.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] write_data;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0] read_data;

    twowire #(
        .ADDRESS      (ADDRESS)
    ) port (
        .clk          (refclk),
        .rstn         (ref_rstn),
        .scl          (scl),
        .sda_in       (sda_in),
        .sda_low      (sda_low),
        .pointer      (pointer),
        .write_strobe (write_strobe),
        .write_data   (write_data),
        .read_data    (read_data)
    );

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic        auto_recalibrate;
    logic        force_band;
    logic [3:0]  p_shadow;
    logic [2:0]  s_shadow;
    logic [2:0]  band_written;
    logic [5:0]  code_forced;
    logic        lost_sticky;
    logic        restart;

    logic        lock_lost;
    logic        calibrated;
    logic        busy;
    logic        error;
    logic [2:0]  error_code;
    logic [15:0] count_value;

    always_ff @(posedge refclk or negedge ref_rstn)
        if (!ref_rstn) begin
            auto_recalibrate <= 1'b0;
            force_band       <= 1'b0;
            p_shadow         <= 4'd8;
            s_shadow         <= 3'd0;
            band_written     <= 3'd4;
            code_forced      <= 6'd11;
            lost_sticky      <= 1'b0;
            restart          <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (lock_lost) lost_sticky <= 1'b1;

            if (write_strobe)
                case (pointer)
                    ADDR_CTRL: begin
                        auto_recalibrate <= write_data[1];
                        force_band       <= write_data[2];
                        restart          <= write_data[0] || write_data[3];
                        if (write_data[3]) lost_sticky <= 1'b0;
                    end
                    ADDR_DIVP:   p_shadow     <= write_data[3:0];
                    ADDR_DIVS:   s_shadow     <= write_data[2:0];
                    ADDR_BAND:   band_written <= write_data[2:0];
                    ADDR_PUMP:   if (force_band) code_forced <= write_data[5:0];
                    ADDR_STATUS: if (write_data[3]) lost_sticky <= 1'b0;
                    default: ;
                endcase
        end

    always_comb
        case (pointer)
            ADDR_CTRL:   read_data = {5'd0, force_band, auto_recalibrate, 1'b0};
            ADDR_DIVP:   read_data = {4'd0, p_shadow};
            ADDR_DIVS:   read_data = {5'd0, s_shadow};
            ADDR_BAND:   read_data = {5'd0, band};
            ADDR_PUMP:   read_data = {2'd0, code};
            ADDR_STATUS: read_data = {busy, error_code, lost_sticky, error, calibrated, lock};
            ADDR_COUNT0: read_data = count_value[7:0];
            ADDR_COUNT1: read_data = count_value[15:8];
            ADDR_ID:     read_data = IDENTIFIER;
            default:     read_data = 8'd0;
        endcase

    // --------------------------------------------------------------------------
    // Sequencer and frequency counter
    // --------------------------------------------------------------------------

    logic count_clear;
    logic count_start;
    logic count_long;
    logic count_done;
    logic count_timeout;

    sequencer #(
        .GAIN             (GAIN)
    ) steps (
        .clk              (refclk),
        .rstn             (ref_rstn),
        .restart          (restart),
        .force_band       (force_band),
        .auto_recalibrate (auto_recalibrate),
        .p_shadow         (p_shadow),
        .s_shadow         (s_shadow),
        .band_written     (band_written),
        .code_forced      (code_forced),
        .lockwin          (lockwin),
        .count_clear      (count_clear),
        .count_start      (count_start),
        .count_long       (count_long),
        .count_done       (count_done),
        .count_timeout    (count_timeout),
        .count_value      (count_value),
        .band             (band),
        .code             (code),
        .p                (p),
        .s                (s),
        .preset           (preset),
        .sel              (sel),
        .pfd_en           (pfd_en),
        .lock             (lock),
        .lock_lost        (lock_lost),
        .calibrated       (calibrated),
        .busy             (busy),
        .error            (error),
        .error_code       (error_code)
    );

    freqcount counter (
        .refclk           (refclk),
        .ref_rstn         (ref_rstn),
        .clear            (count_clear),
        .start            (count_start),
        .long_window      (count_long),
        .divclk           (divclk),
        .done             (count_done),
        .timeout          (count_timeout),
        .value            (count_value)
    );

endmodule
