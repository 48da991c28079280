// ==============================================================================
// reset_test.sv               Unknown outputs of the logic after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_test;

    logic       refclk  = 1'b0;
    logic       divclk  = 1'b0;
    logic       rstn    = 1'b1;
    logic       scl     = 1'b1;
    logic       sda_in  = 1'b1;
    logic       lockwin = 1'b0;

    logic       sda_low;
    logic [2:0] band;
    logic [5:0] code;
    logic [3:0] p;
    logic [2:0] s;
    logic       preset;
    logic [1:0] sel;
    logic       pfd_en;
    logic       lock;

    control dut (
        .refclk  (refclk),
        .rstn    (rstn),
        .scl     (scl),
        .sda_in  (sda_in),
        .sda_low (sda_low),
        .divclk  (divclk),
        .lockwin (lockwin),
        .band    (band),
        .code    (code),
        .p       (p),
        .s       (s),
        .preset  (preset),
        .sel     (sel),
        .pfd_en  (pfd_en),
        .lock    (lock)
    );

    always #10   refclk = !refclk;
    always #2.5  divclk = !divclk;

    // --------------------------------------------------------------------------
    // Power-up, reset and count
    // --------------------------------------------------------------------------

    initial begin
        logic [21:0] outputs;
        int          unknowns;

        #95;
        rstn = 1'b0;
        #100;
        rstn = 1'b1;
        #4000;

        outputs  = {sda_low, band, code, p, s, preset, sel, pfd_en, lock};
        unknowns = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
