// ==============================================================================
// freqcount.sv                Divider clock counter over reference windows
// ==============================================================================

module freqcount (
    input  logic        refclk,
    input  logic        ref_rstn,
    input  logic        clear,
    input  logic        start,
    input  logic        long_window,
    input  logic        divclk,
    output logic        done,
    output logic        timeout,
    output logic [15:0] value
);

    localparam int SHORT_WINDOW = 32;
    localparam int LONG_WINDOW  = 128;

    // --------------------------------------------------------------------------
    // Divider clock domain
    // --------------------------------------------------------------------------

    // The domain is reset with the reference side and by every clear, so no
    // stale toggle survives a restart. Release follows divclk.
    logic        div_reset_n;
    logic [1:0]  div_release;
    logic        div_rstn;

    logic [1:0]  gate_sync;
    logic        gate_last;
    logic [15:0] div_count;
    logic        div_toggle;
    logic        gate;

    always_ff @(posedge divclk or negedge div_reset_n)
        if (!div_reset_n) div_release <= 2'b00;
        else              div_release <= {div_release[0], 1'b1};

    assign div_rstn = div_release[1];

    always_ff @(posedge divclk or negedge div_rstn)
        if (!div_rstn) begin
            gate_sync  <= 2'b00;
            gate_last  <= 1'b0;
            div_count  <= 16'd0;
            div_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_last <= gate_sync[1];

            if (gate_sync[1] && !gate_last) div_count <= 16'd1;
            else if (gate_sync[1])          div_count <= div_count + 16'd1;

            if (!gate_sync[1] && gate_last) div_toggle <= ~div_toggle;
        end

    // --------------------------------------------------------------------------
    // Reference clock side
    // --------------------------------------------------------------------------

    typedef enum logic [1:0] {
        IDLE,
        GATING,
        WAITING
    } phase_t;

    phase_t      phase;
    logic [1:0]  toggle_sync;
    logic        start_toggle;
    logic [7:0]  timer;
    logic        clear_hold;
    logic        long_held;

    // The divider domain's asynchronous reset comes from a flop, never from
    // gates, so it cannot glitch.
    always_ff @(posedge refclk or negedge ref_rstn)
        if (!ref_rstn) clear_hold <= 1'b1;
        else           clear_hold <= clear;

    assign div_reset_n = ref_rstn && !clear_hold;

    always_ff @(posedge refclk or negedge ref_rstn)
        if (!ref_rstn) toggle_sync <= 2'b00;
        else           toggle_sync <= {toggle_sync[0], div_toggle};

    always_ff @(posedge refclk or negedge ref_rstn)
        if (!ref_rstn) begin
            phase        <= IDLE;
            gate         <= 1'b0;
            start_toggle <= 1'b0;
            timer        <= 8'd0;
            long_held    <= 1'b0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            value        <= 16'd0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;

            if (clear) begin
                phase <= IDLE;
                gate  <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            start_toggle <= toggle_sync[1];
                            gate         <= 1'b1;
                            long_held    <= long_window;
                            timer        <= long_window ? 8'(LONG_WINDOW - 1) : 8'(SHORT_WINDOW - 1);
                            phase        <= GATING;
                        end

                    GATING:
                        if (timer == 8'd0) begin
                            gate  <= 1'b0;
                            timer <= long_held ? 8'(LONG_WINDOW - 1) : 8'(SHORT_WINDOW - 1);
                            phase <= WAITING;
                        end else begin
                            timer <= timer - 8'd1;
                        end

                    // The count is read only after the toggle has crossed,
                    // by which time it has been still for two reference cycles.
                    WAITING:
                        if (toggle_sync[1] != start_toggle) begin
                            value <= div_count;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else if (timer == 8'd0) begin
                            timeout <= 1'b1;
                            phase   <= IDLE;
                        end else begin
                            timer <= timer - 8'd1;
                        end

                    default:
                        phase <= IDLE;
                endcase
            end
        end

endmodule
