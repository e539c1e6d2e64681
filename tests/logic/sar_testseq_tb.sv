`timescale 1ns / 1ps

module sar_testseq_tb;

  localparam real PERIOD = 25.0;
  localparam real CKREG_DELAY = 0.3;
  localparam int SLICES = 6;
  localparam int CONVERSIONS = 64;
  localparam int LAST = 66;
  localparam int HISTORY = 4096;
  localparam int PRINTED = 40;
  localparam logic [5:0] SIGNAL_CODE = 6'b111111;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic scan_en = 1'b0;
  logic [5:0] dout = 6'd0;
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

  // converter model
  // offsets in units of the comparator noise, slice 1 first
  real offset[SLICES];
  logic [31:0] noise_state = 32'h2545f491;
  logic sampled_cal = 1'b0;
  logic dout_cal = 1'b0;

  function automatic real gauss();
    real sum = 0.0;
    real uniform;
    for (int i = 0; i < 12; i++) begin
      noise_state ^= noise_state << 13;
      noise_state ^= noise_state >> 17;
      noise_state ^= noise_state << 5;
      uniform = noise_state[31:8];
      sum += uniform / 16777216.0;
    end
    return sum - 6.0;
  endfunction

  // the falling edge takes the sample, the rising edge ends the conversion and CKREG registers it
  always @(negedge clk) sampled_cal = cal;

  always @(posedge clk) begin
    logic [5:0] code;
    logic code_cal;
    code_cal = sampled_cal;
    if (sampled_cal)
      for (int k = 0; k < SLICES; k++) code[SLICES-1-k] = (offset[k] + gauss() > 0.0);
    else
      code = SIGNAL_CODE;
    dout <= #(CKREG_DELAY) code;
    dout_cal <= #(CKREG_DELAY) code_cal;
  end

  // what the sequencer sees at each rising edge
  logic [5:0] history[HISTORY];
  logic history_cal[HISTORY];
  int edges = 0;

  always @(posedge clk) begin
    if (edges < HISTORY) begin
      history[edges] = dout;
      history_cal[edges] = dout_cal;
    end
    edges = edges + 1;
  end

  // checking
  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINTED) $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  task automatic check_flags(input logic want_busy, input logic want_cal, input logic want_done,
                             input string where);
    check(busy === want_busy, $sformatf("%s: busy %b, expected %b", where, busy, want_busy));
    check(cal === want_cal, $sformatf("%s: cal %b, expected %b", where, cal, want_cal));
    check(done === want_done, $sformatf("%s: done %b, expected %b", where, done, want_done));
  endtask

  task automatic after_edge();
    @(posedge clk);
    #1;
  endtask

  // expected counts of one run, lane k for slice k + 1
  logic [6:0] expected[SLICES];

  task automatic expect_counts(input int first_edge, input string name);
    int ones[SLICES];
    bit spread;
    bit all_full;
    for (int k = 0; k < SLICES; k++) ones[k] = 0;

    check(history_cal[first_edge+1] === 1'b0,
          $sformatf("%s: the first discarded sample is not a conversion made before cal", name));
    for (int n = first_edge + 2; n <= first_edge + LAST; n++)
      check(history_cal[n] === 1'b1, $sformatf("%s: sample %0d was not converted with cal high", name, n - first_edge));

    for (int n = first_edge + 3; n <= first_edge + LAST; n++)
      for (int k = 0; k < SLICES; k++) ones[k] += history[n][SLICES-1-k];

    spread = 1'b0;
    all_full = 1'b1;
    for (int k = 0; k < SLICES; k++) begin
      expected[k] = 7'(ones[k]);
      if (ones[k] != ones[0]) spread = 1'b1;
      if (ones[k] != 0 && ones[k] != CONVERSIONS) all_full = 1'b0;
    end
    check(spread && !all_full, $sformatf("%s: the converter model gave no spread of counts", name));
    $display("%s: counts %0d %0d %0d %0d %0d %0d", name, ones[0], ones[1], ones[2], ones[3], ones[4], ones[5]);
  endtask

  task automatic scan_and_check(input string name);
    logic [5:0] held;
    held = scan_out;
    after_edge();
    check(scan_out === held, $sformatf("%s: scan_out moved with scan_en low", name));

    scan_en = 1'b1;
    for (int bit_index = 6; bit_index >= 0; bit_index--) begin
      after_edge();
      for (int k = 0; k < SLICES; k++)
        check(scan_out[k] === expected[k][bit_index],
              $sformatf("%s: scan_out[%0d] bit %0d is %b, count %0d", name, k, bit_index, scan_out[k],
                        expected[k]));
    end
    scan_en = 1'b0;
    check_flags(1'b0, 1'b0, 1'b1, {name, " after the scan"});
  endtask

  task automatic run_count(input bit restart_while_busy, input bit scan_while_busy, input string name);
    int first_edge;
    start = 1'b1;
    after_edge();
    first_edge = edges - 1;
    start = 1'b0;
    check_flags(1'b1, 1'b1, 1'b0, {name, " at start"});

    if (scan_while_busy) scan_en = 1'b1;
    for (int i = 1; i <= LAST; i++) begin
      if (restart_while_busy && i == 30) start = 1'b1;
      after_edge();
      start = 1'b0;
      if (i < LAST) check_flags(1'b1, 1'b1, 1'b0, $sformatf("%s at edge %0d", name, i));
      else check_flags(1'b0, 1'b0, 1'b1, $sformatf("%s at edge %0d", name, i));
    end
    scan_en = 1'b0;

    for (int i = 0; i < 2; i++) begin
      after_edge();
      check_flags(1'b0, 1'b0, 1'b1, {name, " while idle"});
    end

    expect_counts(first_edge, name);
    scan_and_check(name);
  endtask

  task automatic reset_mid_count();
    start = 1'b1;
    after_edge();
    start = 1'b0;
    for (int i = 0; i < 40; i++) after_edge();
    check_flags(1'b1, 1'b1, 1'b0, "mid-count reset before reset");

    #9 rst_n = 1'b0;
    #1;
    check_flags(1'b0, 1'b0, 1'b0, "mid-count reset at once");
    check(scan_out === 6'd0, "mid-count reset: scan_out not cleared at once");
    after_edge();
    check_flags(1'b0, 1'b0, 1'b0, "mid-count reset held");
    #6 rst_n = 1'b1;

    for (int i = 0; i < 3; i++) begin
      after_edge();
      check_flags(1'b0, 1'b0, 1'b0, "after mid-count reset");
    end

    for (int k = 0; k < SLICES; k++) expected[k] = 7'd0;
    scan_en = 1'b1;
    for (int i = 0; i < 7; i++) begin
      after_edge();
      check(scan_out === 6'd0, $sformatf("after mid-count reset: scan_out %b, counts not cleared", scan_out));
    end
    scan_en = 1'b0;
  endtask

  initial begin
    #(PERIOD * 2000);
    $display("watchdog: the testbench did not finish");
    $fatal(1);
  end

  initial begin
    offset[0] = -1.4;
    offset[1] = -0.5;
    offset[2] = 0.1;
    offset[3] = 0.6;
    offset[4] = 1.3;
    offset[5] = 3.5;

    #(PERIOD / 8) rst_n = 1'b0;
    after_edge();
    check_flags(1'b0, 1'b0, 1'b0, "in reset");
    check(scan_out === 6'd0, "in reset: scan_out not cleared");
    #5 rst_n = 1'b1;
    after_edge();
    check_flags(1'b0, 1'b0, 1'b0, "idle after reset");

    run_count(1'b0, 1'b0, "run 1");
    run_count(1'b1, 1'b1, "run 2, start and scan_en while busy");
    reset_mid_count();
    run_count(1'b0, 1'b0, "run 3, after a mid-count reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
