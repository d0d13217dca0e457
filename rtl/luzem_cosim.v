// -----------------------------------------------------------------------------
// luzem_cosim.v  LUZEM control for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// The input vector din[83:0] arrives in three ports of at most 32 bits, in
// order, because the d_cosim shim of vlnggen shifts a 32-bit int to set a bit
// and garbles wider ports. Its node list in SPICE is din83 ... din0 as for one
// vector.

module luzem_cosim (
  input  wire [19:0] din_high,
  input  wire [31:0] din_middle,
  input  wire [31:0] din_low,
  output wire [20:0] dout
);

  wire [83:0] din = {din_high, din_middle, din_low};

  luzem_control control (
    .CLK     (din[83]),
    .RESET_N (din[82]),
    .ARM     (din[81]),
    .CONFIG  (din[80:73]),
    .STOPPED (din[72]),
    .TAP     (din[71:0]),
    .ENABLE  (dout[20]),
    .SCLK    (dout[19]),
    .SDO     (dout[18]),
    .FRAME   (dout[17]),
    .VALID   (dout[16]),
    .RESULT  (dout[15:0])
  );

endmodule
