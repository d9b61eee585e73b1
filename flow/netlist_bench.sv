// =============================================================================
// netlist_bench.sv
// Fixed bitstream into the decimator, every output printed
// =============================================================================

`timescale 1ns / 1ps

module netlist_bench;

  localparam int  CYCLES = 3000;
  localparam real PI     = 3.141592653589793;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b0;
  logic        bit_in = 1'b0;
  logic [15:0] data;
  logic        valid;
  real         error  = 0.0;
  real         level;

  jasrez_decimator dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_in (bit_in),
    .data   (data),
    .valid  (valid)
  );

  always #50 clk = ~clk;

  // Full scale both ways, then a first-order modulator on a sine near 0.9 FS
  function automatic logic next_bit(int cycle);
    if (cycle < 600)  return 1'b1;
    if (cycle < 1200) return 1'b0;
    level = 0.9 * $sin(2.0 * PI * cycle / 731.0);
    next_bit = (error >= 0.0);
    error = error + level - (next_bit ? 1.0 : -1.0);
  endfunction

  // Bits change 5 ns after the rising edge, as DOUT does
  initial begin
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #5 bit_in = next_bit(cycle);
    end
    $finish;
  end

  always @(negedge clk) $display("%b %h", valid, data);

endmodule
