`timescale 1ns / 10ps

module krivco_cal_reset_tb;

  localparam real HALF_PERIOD = 12.5;

  // COLD START
  // en is low from time zero with no edge, and the clock starts 40 ns later.
  logic       cold_clk = 1'b0;
  logic       cold_en = 1'b0;
  logic [4:0] cold_code;
  logic       cold_cmp_clk, cold_done, cold_fail, cold_run;

  // RUNNING CLOCK
  // The clock runs from time zero, and en is raised and dropped between its edges.
  logic       warm_clk = 1'b0;
  logic       warm_en = 1'b0;
  logic [4:0] warm_code;
  logic       warm_cmp_clk, warm_done, warm_fail, warm_run;

  logic       cold_running = 1'b0;
  int         unknown = 0;
  int         samples = 0;

  krivco_cal cold (.clk(cold_clk), .en(cold_en), .floor(5'd6), .cmp(1'b1), .code(cold_code),
                   .cmp_clk(cold_cmp_clk), .done(cold_done), .fail(cold_fail), .run(cold_run));

  krivco_cal warm (.clk(warm_clk), .en(warm_en), .floor(5'd6), .cmp(1'b1), .code(warm_code),
                   .cmp_clk(warm_cmp_clk), .done(warm_done), .fail(warm_fail), .run(warm_run));

  // CLOCKS
  always #(HALF_PERIOD) warm_clk = ~warm_clk;

  initial begin
    #40;
    cold_running = 1'b1;
  end

  always #(HALF_PERIOD) if (cold_running) cold_clk = ~cold_clk;

  // UNKNOWN OUTPUT BITS
  task automatic count(input string when, input logic [8:0] outputs);
    samples++;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("UNKNOWN %s: bit %0d of {code, cmp_clk, done, fail, run} = %b", when, bit_index, outputs);
      end
  endtask

  function automatic logic [8:0] cold_outputs();
    return {cold_code, cold_cmp_clk, cold_done, cold_fail, cold_run};
  endfunction

  function automatic logic [8:0] warm_outputs();
    return {warm_code, warm_cmp_clk, warm_done, warm_fail, warm_run};
  endfunction

  // SEQUENCE
  initial begin
    // Before the first edge the flops may still be unknown, which the benches avoid by
    // holding en low across that edge, so this sample is printed and not counted.
    #1;
    $display("before the first clock edge: cold {code, cmp_clk, done, fail, run} = %b", cold_outputs());

    @(posedge cold_clk);
    #1;
    count("cold start, first edge", cold_outputs());
    repeat (3) begin
      @(negedge cold_clk);
      count("cold start, en low", cold_outputs());
    end

    repeat (2) begin
      @(negedge warm_clk);
      count("running clock, en low", warm_outputs());
    end

    // en dropped mid-calibration, sampled before any further clock edge
    warm_en = 1'b1;
    repeat (9) @(negedge warm_clk);
    #(HALF_PERIOD / 2);
    warm_en = 1'b0;
    #0.1;
    count("en dropped mid-calibration", warm_outputs());
    repeat (2) begin
      @(negedge warm_clk);
      count("en held low after the drop", warm_outputs());
    end

    // en dropped after done
    warm_en = 1'b1;
    repeat (40) @(negedge warm_clk);
    if (warm_done !== 1'b1) $display("note: no done before the second drop");
    #(HALF_PERIOD / 2);
    warm_en = 1'b0;
    #0.1;
    count("en dropped after done", warm_outputs());
    @(negedge warm_clk);
    count("en held low after done", warm_outputs());

    $display("logic.reset_samples = %0d", samples);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
