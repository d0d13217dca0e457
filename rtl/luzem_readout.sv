// -----------------------------------------------------------------------------
// luzem_readout.sv  LUZEM result FIFO and serial port
// -----------------------------------------------------------------------------

module luzem_readout (
  input  logic        CLK,
  input  logic        RESET_N,
  input  logic        TICK,
  input  logic [15:0] WORD,
  input  logic        WORD_VALID,
  output logic        SDO,
  output logic        FRAME,
  output logic [15:0] RESULT,
  output logic        VALID
);

  localparam int DEPTH = 8;

  logic [15:0] fifo [DEPTH];
  logic [3:0]  write_pointer, read_pointer;
  logic [5:0]  lost;
  logic        overrun;
  logic [15:0] shifter;
  logic [3:0]  bit_count;
  logic        full, empty;

  assign empty = write_pointer == read_pointer;
  assign full  = (write_pointer[2:0] == read_pointer[2:0]) && (write_pointer[3] != read_pointer[3]);
  assign SDO   = shifter[15];

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      for (int k = 0; k < DEPTH; k++) fifo[k] <= '0;
      write_pointer <= '0;
      read_pointer  <= '0;
      lost          <= '0;
      overrun       <= 1'b0;
      shifter       <= '0;
      bit_count     <= '0;
      FRAME         <= 1'b0;
      RESULT        <= '0;
      VALID         <= 1'b0;
    end else begin
      VALID <= TICK & WORD_VALID;

      if (TICK) begin

        // parallel port
        if (WORD_VALID) RESULT <= WORD;

        // FIFO write. After an overrun the marker goes in first, so that it
        // stands where the lost words would have been.
        if (overrun && !full) begin
          fifo[write_pointer[2:0]] <= {3'b111, lost, 7'h7f};
          write_pointer            <= write_pointer + 4'd1;
          overrun                  <= WORD_VALID;
          lost                     <= WORD_VALID ? 6'd1 : 6'd0;
        end else if (WORD_VALID) begin
          if (full) begin
            overrun <= 1'b1;
            if (lost != 6'd63) lost <= lost + 6'd1;
          end else begin
            fifo[write_pointer[2:0]] <= WORD;
            write_pointer            <= write_pointer + 4'd1;
          end
        end

        // serial frame, loaded only between frames
        if (FRAME) begin
          if (bit_count == 4'd15) FRAME <= 1'b0;
          else begin
            shifter   <= {shifter[14:0], 1'b0};
            bit_count <= bit_count + 4'd1;
          end
        end else if (!empty) begin
          shifter      <= fifo[read_pointer[2:0]];
          read_pointer <= read_pointer + 4'd1;
          bit_count    <= '0;
          FRAME        <= 1'b1;
        end

      end
    end

endmodule
