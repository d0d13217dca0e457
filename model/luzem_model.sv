// -----------------------------------------------------------------------------
// luzem_model.sv  LUZEM IP, core model with the control RTL
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module luzem_model (
  input  logic        CLK,
  input  logic        RESET_N,
  input  logic        ARM,
  input  logic [7:0]  CONFIG,
  input  logic        STOP,
  output logic        ENABLE,
  output logic        SCLK,
  output logic        SDO,
  output logic        FRAME,
  output logic [15:0] RESULT,
  output logic        VALID
);

  logic        clk_logic = 1'b0;
  logic        stopped_logic = 1'b0;
  logic        stopped_core;
  logic [71:0] tap;

  luzem_core_model core (
    .CLK     (CLK),
    .STOP    (STOP),
    .ENABLE  (ENABLE),
    .STOPPED (stopped_core),
    .TAP     (tap)
  );

  // clock trees of the logic
  always @(CLK)          clk_logic     <= #(core.latency_ps) CLK;
  always @(stopped_core) stopped_logic <= #(core.capture_ps) stopped_core;

  luzem_control control (
    .CLK     (clk_logic),
    .RESET_N (RESET_N),
    .ARM     (ARM),
    .CONFIG  (CONFIG),
    .STOPPED (stopped_logic),
    .TAP     (tap),
    .ENABLE  (ENABLE),
    .SCLK    (SCLK),
    .SDO     (SDO),
    .FRAME   (FRAME),
    .RESULT  (RESULT),
    .VALID   (VALID)
  );

endmodule
