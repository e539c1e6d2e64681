`timescale 1ns / 1ps

module sar_testseq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] dout,
    output logic       cal,
    output logic       busy,
    output logic       done,
    input  logic       scan_en,
    output logic [5:0] scan_out
);

  localparam int SLICES = 6;
  localparam int DISCARD = 2;
  localparam int CONVERSIONS = 64;
  localparam int LAST = DISCARD + CONVERSIONS;

  // dout holds the conversion registered on the previous clk edge. The first sample after
  // start was converted before cal rose and the second is the first one with the top plates
  // shorted, so both are discarded.
  logic [6:0] sample;
  logic [6:0] count[SLICES];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      cal <= 1'b0;
      sample <= '0;
      scan_out <= '0;
      for (int k = 0; k < SLICES; k++) count[k] <= '0;
    end else if (busy) begin
      sample <= sample + 7'd1;

      // slice k + 1 decides bit 5 - k of dout
      if (sample >= 7'(DISCARD))
        for (int k = 0; k < SLICES; k++) count[k] <= count[k] + 7'(dout[SLICES-1-k]);

      if (sample == 7'(LAST - 1)) begin
        busy <= 1'b0;
        done <= 1'b1;
        cal <= 1'b0;
      end
    end else if (start) begin
      busy <= 1'b1;
      done <= 1'b0;
      cal <= 1'b1;
      sample <= '0;
      for (int k = 0; k < SLICES; k++) count[k] <= '0;
    end else if (scan_en) begin
      // msb first, one bit a clock, seven clocks in all
      for (int k = 0; k < SLICES; k++) begin
        scan_out[k] <= count[k][6];
        count[k] <= {count[k][5:0], 1'b0};
      end
    end
  end

endmodule
