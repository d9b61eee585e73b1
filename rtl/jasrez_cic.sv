// =============================================================================
// jasrez_cic.sv
// Fourth-order CIC (sinc4) decimating the bitstream by 8
// =============================================================================

// The output spans exactly -4096 to +4096, so the registers are 14 bits wide
// and 13 would read 64 ones as -4096. The integrators wrap freely, because
// the combs undo the wrap modulo 2^14.
module jasrez_cic #(
  parameter int W = 14
) (
  input  logic                clk,
  input  logic                arst_n,   // synchronised reset, asynchronous assert
  input  logic                bit_q,    // bit registered on the falling edge
  output logic signed [W-1:0] out,
  output logic                strobe
);

  logic signed [W-1:0] int1, int2, int3, int4;
  logic signed [W-1:0] comb1, comb2, comb3, comb4;
  logic        [2:0]   phase;

  wire signed [W-1:0] x  = bit_q ? W'(1) : W'(-1);
  wire signed [W-1:0] d1 = int4 - comb1;
  wire signed [W-1:0] d2 = d1 - comb2;
  wire signed [W-1:0] d3 = d2 - comb3;
  wire signed [W-1:0] d4 = d3 - comb4;

  // integrators at fs, combs at fs/8
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      int1   <= '0;
      int2   <= '0;
      int3   <= '0;
      int4   <= '0;
      comb1  <= '0;
      comb2  <= '0;
      comb3  <= '0;
      comb4  <= '0;
      out    <= '0;
      phase  <= '0;
      strobe <= 1'b0;
    end else begin
      int1   <= int1 + x;
      int2   <= int2 + int1;
      int3   <= int3 + int2;
      int4   <= int4 + int3;
      phase  <= phase + 3'd1;
      strobe <= (phase == 3'd7);
      if (phase == 3'd7) begin
        comb1 <= int4;
        comb2 <= d1;
        comb3 <= d2;
        comb4 <= d3;
        out   <= d4;
      end
    end
  end

endmodule
