// =============================================================================
// decimator_tb.sv
// Stimulus-file bench of the decimation filter, Icarus
// =============================================================================
//
// One line a clock period of 100 ns:  <bit> <rst_n> <offset_ns>
// bit_in takes <bit> 5 ns after the rising edge, as DOUT does after the
// strobe; rst_n takes <rst_n> <offset_ns> after the rising edge (1 to 99,
// not 5 or 50). At power-up rst_n is 1 and every register is unknown.
// Written to +out:
//   word <period> <data>     data, signed, for each period that valid is high
//                            (read 1 ns before the next rising edge)
//   edges_checked <n>        clock edges checked from the end of the first reset pulse
//   unknown_outputs <n>      of them, those with an X or Z on data or valid
//   periods <n>

`timescale 1ns / 1ps

module decimator_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bit_in = 1'b0;
  logic [15:0] data;
  logic        valid;

  jasrez_decimator dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_in (bit_in),
    .data   (data),
    .valid  (valid)
  );

  integer stim, out, period, got;
  integer next_bit, next_rst, offset;
  integer edges, unknown;
  logic   pulsed, checking;
  string  stim_path, out_path;

  // every edge from the end of the first reset pulse
  always @(posedge rst_n) if (pulsed) checking = 1'b1;
  always @(negedge rst_n) pulsed = 1'b1;
  always @(posedge clk or negedge clk) begin
    if (checking) begin
      edges = edges + 1;
      if ((^{data, valid}) === 1'bx) unknown = unknown + 1;   // X or Z on any bit
    end
  end

  initial begin
    if (!$value$plusargs("stim=%s", stim_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("decimator_tb: give +stim=FILE and +out=FILE");
      $finish(1);
    end
    stim = $fopen(stim_path, "r");
    out = $fopen(out_path, "w");
    if (stim == 0 || out == 0) begin
      $display("decimator_tb: cannot open %s or %s", stim_path, out_path);
      $finish(1);
    end
    edges = 0;
    unknown = 0;
    pulsed = 1'b0;
    checking = 1'b0;
    period = 0;
    while (!$feof(stim)) begin
      got = $fscanf(stim, "%d %d %d\n", next_bit, next_rst, offset);
      if (got != 3) begin
        if (!$feof(stim) || got > 0) begin
          $display("decimator_tb: line %0d unreadable", period + 1);
          $finish(1);
        end
      end else begin
        clk = 1'b1;
        fork
          begin #5 bit_in = next_bit[0]; end
          begin #(offset) rst_n = next_rst[0]; end
          begin #50 clk = 1'b0; end
        join
        #(99 - (offset > 50 ? offset : 50));
        if (valid === 1'b1) $fdisplay(out, "word %0d %0d", period, $signed(data));
        #1;
        period = period + 1;
      end
    end
    $fdisplay(out, "edges_checked %0d", edges);
    $fdisplay(out, "unknown_outputs %0d", unknown);
    $fdisplay(out, "periods %0d", period);
    $fclose(out);
    $finish;
  end

endmodule
