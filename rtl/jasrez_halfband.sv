// =============================================================================
// jasrez_halfband.sv
// Half-band FIR decimating by 2 at fs/8
// =============================================================================

// valid waits until the 19 CIC outputs behind a word all come from bits after
// the release. Output m is full from m = 4, so the first valid word is m = 23.
// The whole chain's L1 norm keeps every word below 2^15, so nothing saturates.
module jasrez_halfband #(
  parameter int W    = 14,
  parameter int FILL = 23
) (
  input  logic                clk,
  input  logic                arst_n,
  input  logic signed [W-1:0] in,
  input  logic                in_strobe,
  output logic signed [15:0]  data,
  output logic                valid
);

  `include "jasrez_halfband_taps.svh"

  localparam int ACC_W = 32;   // 4096 x 6.6 x 2^13 < 2^28

  logic signed [W-1:0] tap [0:18];
  logic                odd;
  logic                calc;
  logic        [4:0]   taken;   // held at FILL

  // symmetric pairs added before the product
  wire signed [ACC_W-1:0] acc =
        ACC_W'(HB_CENTRE) * ACC_W'(tap[9])
      + ACC_W'(HB_TAP1)   * (ACC_W'(tap[8]) + ACC_W'(tap[10]))
      + ACC_W'(HB_TAP3)   * (ACC_W'(tap[6]) + ACC_W'(tap[12]))
      + ACC_W'(HB_TAP5)   * (ACC_W'(tap[4]) + ACC_W'(tap[14]))
      + ACC_W'(HB_TAP7)   * (ACC_W'(tap[2]) + ACC_W'(tap[16]))
      + ACC_W'(HB_TAP9)   * (ACC_W'(tap[0]) + ACC_W'(tap[18]));
  wire signed [ACC_W-1:0] rounded = (acc + ACC_W'(1 << (HB_FRAC - 1))) >>> HB_FRAC;

  // one word for every second CIC output
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      for (int k = 0; k < 19; k++) tap[k] <= '0;
      odd   <= 1'b0;
      calc  <= 1'b0;
      taken <= '0;
      data  <= '0;
      valid <= 1'b0;
    end else begin
      calc  <= in_strobe & odd;
      valid <= calc && (taken >= 5'(FILL));
      if (in_strobe) begin
        tap[0] <= in;
        for (int k = 1; k < 19; k++) tap[k] <= tap[k - 1];
        odd <= ~odd;
        if (taken < 5'(FILL)) taken <= taken + 5'd1;
      end
      if (calc) data <= rounded[15:0];
    end
  end

endmodule
