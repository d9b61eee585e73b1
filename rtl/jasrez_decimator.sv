// =============================================================================
// jasrez_decimator.sv
// Decimation filter, bitstream to 16-bit words
// =============================================================================

// The bitstream input is bit_in, because bit is a SystemVerilog keyword.
module jasrez_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [15:0] data,
  output logic        valid
);

  logic sync1, run_n;
  logic bit_q;
  logic signed [13:0] cic_out;
  logic               cic_strobe;

  // asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      run_n <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run_n <= sync1;
    end
  end

  // DOUT changes a few ns after the rising edge, so it is taken on the
  // falling edge, half a period from either change.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) bit_q <= 1'b0;
    else        bit_q <= bit_in;
  end

  jasrez_cic u_cic (
    .clk    (clk),
    .arst_n (run_n),
    .bit_q  (bit_q),
    .out    (cic_out),
    .strobe (cic_strobe)
  );

  jasrez_halfband u_halfband (
    .clk       (clk),
    .arst_n    (run_n),
    .in        (cic_out),
    .in_strobe (cic_strobe),
    .data      (data),
    .valid     (valid)
  );

endmodule
