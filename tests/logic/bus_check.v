// -----------------------------------------------------------------------------
// bus_check.v  bit order of the d_cosim vectors of luzem_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// Same ports as luzem_cosim. On each rising din[83] the index of the one high
// bit of din[82:0] (127 for none or several) appears on dout[6:0], and
// dout[7 + k] rises after rising edge k + 1, so every output bit has its own
// edge.

module bus_check (
  input  wire [19:0] din_high,
  input  wire [31:0] din_middle,
  input  wire [31:0] din_low,
  output reg  [20:0] dout
);

  wire [83:0] din = {din_high, din_middle, din_low};

  reg [6:0] edges;
  reg [6:0] index;
  reg [6:0] ones;

  initial begin
    edges = 7'd0;
    dout  = 21'd0;
  end

  always @* begin
    index = 7'd127;
    ones  = 7'd0;
    for (int k = 0; k < 83; k++)
      if (din[k]) begin
        index = 7'(k);
        ones  = ones + 7'd1;
      end
    if (ones != 7'd1) index = 7'd127;
  end

  always @(posedge din[83]) begin
    if (edges != 7'd127) edges <= edges + 7'd1;
    dout[6:0] <= index;
    for (int k = 0; k < 14; k++)
      dout[7 + k] <= edges >= 7'(k);
  end

endmodule
