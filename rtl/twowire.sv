// ==============================================================================
// twowire.sv                  Two-wire register target, oversampled
// ==============================================================================

module twowire #(
    parameter logic [6:0] ADDRESS = 7'h52
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       scl,
    input  logic       sda_in,
    output logic       sda_low,
    output logic [7:0] pointer,
    output logic       write_strobe,
    output logic [7:0] write_data,
    input  logic [7:0] read_data
);

    localparam int FILTER = 4;
    localparam int SKEW   = 2;

    // --------------------------------------------------------------------------
    // Line filters
    // --------------------------------------------------------------------------

    logic [1:0]        scl_sync;
    logic [1:0]        sda_sync;
    logic [FILTER-1:0] scl_history;
    logic [FILTER-1:0] sda_history;
    logic              scl_clean;
    logic              sda_filtered;
    logic [SKEW-1:0]   sda_delay;
    logic              sda_clean;
    logic              scl_last;
    logic              sda_last;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            scl_sync     <= 2'b11;
            sda_sync     <= 2'b11;
            scl_history  <= '1;
            sda_history  <= '1;
            scl_clean    <= 1'b1;
            sda_filtered <= 1'b1;
            sda_delay    <= '1;
            scl_last     <= 1'b1;
            sda_last     <= 1'b1;
        end else begin
            scl_sync    <= {scl_sync[0], scl};
            sda_sync    <= {sda_sync[0], sda_in};
            scl_history <= {scl_history[FILTER-2:0], scl_sync[1]};
            sda_history <= {sda_history[FILTER-2:0], sda_sync[1]};

            if (&scl_history)      scl_clean <= 1'b1;
            else if (~|scl_history) scl_clean <= 1'b0;

            if (&sda_history)      sda_filtered <= 1'b1;
            else if (~|sda_history) sda_filtered <= 1'b0;

            sda_delay <= {sda_delay[SKEW-2:0], sda_filtered};
            scl_last  <= scl_clean;
            sda_last  <= sda_clean;
        end

    // A controller may move sda right at the falling edge of scl. Data is
    // delayed two cycles behind the clock so that change is never read as a
    // start or stop condition. The 100 ns data set-up time covers the delay.
    assign sda_clean = sda_delay[SKEW-1];

    // --------------------------------------------------------------------------
    // Bus events
    // --------------------------------------------------------------------------

    logic scl_rise;
    logic scl_fall;
    logic start_seen;
    logic stop_seen;

    assign scl_rise   =  scl_clean && !scl_last;
    assign scl_fall   = !scl_clean &&  scl_last;
    assign start_seen =  scl_clean &&  scl_last && !sda_clean &&  sda_last;
    assign stop_seen  =  scl_clean &&  scl_last &&  sda_clean && !sda_last;

    // --------------------------------------------------------------------------
    // Byte engine
    // --------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        RECEIVE,
        ACKNOWLEDGE,
        TRANSMIT,
        CHECK
    } state_t;

    state_t     state;
    logic [3:0] bits;
    logic [7:0] shift;
    logic       address_byte;
    logic       pointer_byte;
    logic       reading;
    logic       controller_ack;
    logic       advance;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            state          <= IDLE;
            bits           <= 4'd0;
            shift          <= 8'd0;
            address_byte   <= 1'b0;
            pointer_byte   <= 1'b0;
            reading        <= 1'b0;
            controller_ack <= 1'b0;
            advance        <= 1'b0;
            sda_low        <= 1'b0;
            pointer        <= 8'd0;
            write_strobe   <= 1'b0;
            write_data     <= 8'd0;
        end else begin
            write_strobe <= 1'b0;

            if (start_seen) begin
                state        <= RECEIVE;
                bits         <= 4'd0;
                address_byte <= 1'b1;
                advance      <= 1'b0;
                sda_low      <= 1'b0;
            end else if (stop_seen) begin
                state   <= IDLE;
                sda_low <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    RECEIVE:
                        if (scl_rise) begin
                            shift <= {shift[6:0], sda_clean};
                            bits  <= bits + 4'd1;
                        end else if (scl_fall && bits == 4'd8) begin
                            // address, pointer or data byte complete
                            if (address_byte) begin
                                address_byte <= 1'b0;
                                if (shift[7:1] == ADDRESS) begin
                                    reading      <= shift[0];
                                    pointer_byte <= !shift[0];
                                    sda_low      <= 1'b1;
                                    state        <= ACKNOWLEDGE;
                                end else begin
                                    state <= IDLE;
                                end
                            end else if (pointer_byte) begin
                                pointer_byte <= 1'b0;
                                pointer      <= shift;
                                sda_low      <= 1'b1;
                                state        <= ACKNOWLEDGE;
                            end else begin
                                write_data   <= shift;
                                write_strobe <= 1'b1;
                                advance      <= 1'b1;
                                sda_low      <= 1'b1;
                                state        <= ACKNOWLEDGE;
                            end
                        end

                    ACKNOWLEDGE:
                        if (scl_fall) begin
                            bits <= 4'd0;
                            if (reading) begin
                                shift   <= read_data;
                                sda_low <= !read_data[7];
                                state   <= TRANSMIT;
                            end else begin
                                if (advance) pointer <= pointer + 8'd1;
                                advance <= 1'b0;
                                sda_low <= 1'b0;
                                state   <= RECEIVE;
                            end
                        end

                    TRANSMIT:
                        if (scl_rise) begin
                            bits <= bits + 4'd1;
                        end else if (scl_fall) begin
                            if (bits == 4'd8) begin
                                sda_low <= 1'b0;
                                pointer <= pointer + 8'd1;
                                state   <= CHECK;
                            end else begin
                                sda_low <= !shift[3'd7 - bits[2:0]];
                            end
                        end

                    CHECK:
                        if (scl_rise) begin
                            controller_ack <= !sda_clean;
                        end else if (scl_fall) begin
                            bits <= 4'd0;
                            if (controller_ack) begin
                                shift   <= read_data;
                                sda_low <= !read_data[7];
                                state   <= TRANSMIT;
                            end else begin
                                state <= IDLE;
                            end
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
