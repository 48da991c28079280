// ==============================================================================
// harness_top.sv              Model top for the bring-up harness
// ==============================================================================

`timescale 1fs / 1fs

module harness_top (
    input  logic       rstn,
    input  logic       scl,
    input  logic       sda_drive_low,
    output logic       sda,
    output logic       lock,
    input  real        tune_scale,
    input  logic       divclk_stop,
    output logic [2:0] band,
    output logic [5:0] code,
    output logic [3:0] p,
    output logic [2:0] s,
    output logic       pfd_en,
    output int         assert_failures,
    output longint     vco_edges
);

    pll_model dut (
        .rstn          (rstn),
        .scl           (scl),
        .sda_drive_low (sda_drive_low),
        .sda           (sda),
        .lock          (lock),
        .drift         (0.0),
        .tune_scale    (tune_scale),
        .divclk_stop   (divclk_stop)
    );

    // --------------------------------------------------------------------------
    // Settings applied by the logic
    // --------------------------------------------------------------------------

    assign band            = dut.band;
    assign code            = dut.code;
    assign p               = dut.p;
    assign s               = dut.s;
    assign pfd_en          = dut.pfd_en;
    assign assert_failures = dut.assert_failures;

    // --------------------------------------------------------------------------
    // Vco edges
    // --------------------------------------------------------------------------

    // The divider's input count moves on every vco edge, including the edge
    // that wraps it to 0, so each change is one vco period.
    longint edges = 0;

    always @(dut.count) edges = edges + 1;

    assign vco_edges = edges;

endmodule
