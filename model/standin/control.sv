// =============================================================================
// control.sv                  Fixed-setting stand-in for the control logic
// =============================================================================

module control #(
    parameter int GAIN = 0,
    parameter int BAND = 6,
    parameter int CODE = 11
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
  logic [7:0] wait_count;
  logic [5:0] clean;

  assign sda_low = 1'b0;
  assign band    = 3'(BAND);
  assign code    = 6'(CODE);
  assign p       = 4'd8;
  assign s       = 3'd0;
  assign sel     = 2'b01;

  always_ff @(posedge refclk or negedge rstn)
    if (!rstn) begin
      wait_count <= '0;
      clean      <= '0;
      preset     <= 1'b1;
      pfd_en     <= 1'b0;
      lock       <= 1'b0;
    end else if (wait_count < 8'd96) begin
      wait_count <= wait_count + 8'd1;
    end else begin
      preset <= 1'b0;
      pfd_en <= 1'b1;
      if (lockwin) clean <= '0;
      else if (clean < 6'd32) clean <= clean + 6'd1;
      lock <= clean == 6'd32;
    end
endmodule
