// -----------------------------------------------------------------------------
// tb_reset.sv  luzem_control outputs known after reset
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_reset;

  logic        clk = 1'b0, reset_n = 1'b1, arm = 1'b0, stopped = 1'b0;
  logic [7:0]  config_bits = 8'h8a;
  logic [71:0] tap = '0;
  wire         enable, sclk, sdo, frame, valid;
  wire  [15:0] result;

  luzem_control dut (
    .CLK     (clk),
    .RESET_N (reset_n),
    .ARM     (arm),
    .CONFIG  (config_bits),
    .STOPPED (stopped),
    .TAP     (tap),
    .ENABLE  (enable),
    .SCLK    (sclk),
    .SDO     (sdo),
    .FRAME   (frame),
    .RESULT  (result),
    .VALID   (valid)
  );

  always #500 clk = ~clk;

  int unknown = 0;
  int samples = 0;

  task automatic sample;
    logic [20:0] outputs;
    outputs = {enable, sclk, sdo, frame, valid, result};
    samples++;
    for (int k = 0; k < 21; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown++;
  endtask

  initial begin
    // no reset yet, outputs may be unknown
    #2300;
    reset_n = 1'b0;
    #10;
    sample;
    repeat (4) @(negedge clk) sample;
    reset_n = 1'b1;
    repeat (40) @(negedge clk) sample;

    // a conversion after reset, then reset in the middle of the next one
    arm = 1'b1;
    repeat (12) @(negedge clk) sample;
    stopped = 1'b1;
    tap     = {18{4'b0011}};
    repeat (30) @(negedge clk) sample;
    reset_n = 1'b0;
    #10;
    sample;
    repeat (4) @(negedge clk) sample;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
