`timescale 1ns / 1ps

module sar_testseq_reset_tb;

  localparam real PERIOD = 25.0;
  localparam int OUTPUTS = 9;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'bx;
  logic scan_en = 1'bx;
  logic [5:0] dout = 6'bx;
  logic cal, busy, done;
  logic [5:0] scan_out;

  sar_testseq dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .dout(dout),
      .cal(cal),
      .busy(busy),
      .done(done),
      .scan_en(scan_en),
      .scan_out(scan_out)
  );

  always #(PERIOD / 2) clk = ~clk;

  // every output bit is watched from reset on, on both clock edges
  wire [OUTPUTS-1:0] outputs = {cal, busy, done, scan_out};
  logic watching = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;

  always @(clk) begin
    if (watching) begin
      #1;
      samples++;
      foreach (unknown[i]) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    end
  end

  initial begin
    #(PERIOD * 500);
    $display("watchdog: the reset test did not finish");
    $fatal(1);
  end

  // inputs stay unknown while the reset is asserted
  initial begin
    #(PERIOD / 5) rst_n = 1'b0;
    #0.5 watching = 1'b1;
    repeat (3) @(posedge clk);

    #3;
    start = 1'b0;
    scan_en = 1'b0;
    dout = 6'b000000;
    #2 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    #2 start = 1'b1;
    @(posedge clk);
    #2 start = 1'b0;
    for (int i = 0; i < 70; i++) begin
      @(posedge clk);
      #0.3 dout = 6'(i * 37);
    end

    #2 scan_en = 1'b1;
    repeat (8) @(posedge clk);
    #2 scan_en = 1'b0;
    repeat (2) @(posedge clk);
    #2;

    if ({cal, busy, done} !== 3'b001) $display("the count did not finish: cal %b busy %b done %b", cal, busy, done);
    else if (samples < 150) $display("only %0d samples were taken", samples);
    else begin
      $display("samples = %0d", samples);
      $display("unknown_outputs = %0d", $countones(unknown));
    end
    $finish;
  end

endmodule
