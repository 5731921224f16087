`timescale 1ns / 10ps

module krivco_cal_tb;

  localparam real HALF_PERIOD = 12.5;
  localparam real RESOLVE     = 2.0;    // comparator decision after the strobe
  localparam real HOLD        = 1.0;    // decision kept after the sampling edge
  localparam real DONE_LIMIT  = 1000.0;
  localparam int  FULL_CODE   = 31;
  localparam int  MAX_TRIALS  = 7;
  localparam real PAUSE       = 600.0;  // clock held still

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [4:0] floor = 5'd6;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       cmp_clk, done, fail, run;

  logic       clock_running = 1'b0;
  int         threshold = 13;
  logic       decision = 1'b0;
  logic       window = 1'b0;
  int         failures = 0;
  int         calibrations = 0;
  string      label = "";

  krivco_cal dut (.clk, .en, .floor, .cmp, .code, .cmp_clk, .done, .fail, .run);

  // CLOCK
  initial forever begin
    #(HALF_PERIOD);
    if (clock_running) clk = ~clk;
  end

  // COMPARATOR MODEL
  // The amplitude passes from the threshold code up. Outside the window from the strobe's
  // decision to just after the edge that ends the trial the model drives the opposite
  // decision, so an FSM that samples cmp on any other edge lands on a wrong code.
  always @(posedge cmp_clk) begin
    decision = run && (int'(code) >= threshold);
    #(RESOLVE);
    cmp = decision;
    window = 1'b1;
  end

  always @(posedge clk)
    if (window) begin
      #(HOLD);
      window = 1'b0;
      cmp = ~decision;
    end

  // CHECKS
  task automatic check(input bit condition, input string reason);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns, %s: %s", $realtime, label, reason);
    end
  endtask

  function automatic string state();
    return $sformatf("code %0d cmp_clk %b done %b fail %b run %b", code, cmp_clk, done, fail, run);
  endfunction

  task automatic check_idle(input string when);
    check(code === 5'd31 && cmp_clk === 1'b0 && done === 1'b0 && fail === 1'b0 && run === 1'b0,
          $sformatf("%s with en low, %s", when, state()));
  endtask

  function automatic int landing(input int threshold_value, input int floor_value);
    if (threshold_value > FULL_CODE) return FULL_CODE;
    return (threshold_value > floor_value) ? threshold_value : floor_value;
  endfunction

  // Drops en a quarter period after a rising edge, away from every clock edge.
  task automatic drop_en();
    @(posedge clk);
    #(HALF_PERIOD / 2);
    en = 1'b0;
    #0.1;
    check_idle("at once");
    repeat (3) begin
      @(negedge clk);
      check_idle("on the clock");
    end
  endtask

  task automatic pause_clock(input real duration, input bit high);
    logic [4:0] code_held;
    logic [3:0] flags_held;

    // Read the held state only after the edge's nonblocking updates.
    if (high) begin
      @(posedge clk);
      #0.1;
    end
    clock_running = 1'b0;
    code_held = code;
    flags_held = {cmp_clk, done, fail, run};
    repeat (int'(duration / 25.0)) begin
      #25;
      check(code === code_held && {cmp_clk, done, fail, run} === flags_held,
            $sformatf("state moved with the clock held %s: %s", high ? "high" : "low", state()));
    end
    clock_running = 1'b1;
  endtask

  // One calibration from en low, walked trial by trial against a reference binary search.
  // drop_after drops en that many cycles after run rises, and pause_cycle holds the clock
  // still after that many cycles, low or high.
  task automatic calibrate(input int threshold_value, input int floor_value,
                           input int drop_after = -1, input int pause_cycle = -1, input bit pause_high = 1'b0);
    realtime t_en, t_done, paused;
    int low, high, trial_code, trial, cycle, cycles, expected, waited;
    bit passed, finished;

    calibrations++;
    label = $sformatf("threshold %0d floor %0d", threshold_value, floor_value);
    threshold = threshold_value;
    floor = 5'(floor_value);
    @(negedge clk);
    check_idle("before the calibration");

    // SYNCHRONISER
    #(HALF_PERIOD / 2);
    en = 1'b1;
    t_en = $realtime;
    @(negedge clk);
    check(run === 1'b0, "run high after one rising edge");
    @(negedge clk);
    check(run === 1'b1, "run low after two rising edges");

    begin : search

      // TRIALS
      low = floor_value;
      high = FULL_CODE;
      trial_code = FULL_CODE;
      finished = 1'b0;
      cycles = 0;
      t_done = 0;
      paused = 0;
      for (trial = 0; trial < MAX_TRIALS && !finished; trial++) begin
        for (cycle = 1; cycle <= 4; cycle++) begin
          if (cycles == drop_after) begin
            drop_en();
            disable search;
          end
          check(code === 5'(trial_code),
                $sformatf("trial %0d cycle %0d: code %0d, expected %0d", trial, cycle, code, trial_code));
          check(cmp_clk === (cycle == 4), $sformatf("trial %0d cycle %0d: cmp_clk %b", trial, cycle, cmp_clk));
          check(done === 1'b0 && fail === 1'b0, $sformatf("trial %0d cycle %0d: %s", trial, cycle, state()));
          if (cycles == pause_cycle) begin
            pause_clock(PAUSE, pause_high);
            paused = PAUSE;
          end
          @(negedge clk);
          cycles++;
        end

        passed = trial_code >= threshold_value;
        if (trial == 0 && !passed) begin
          finished = 1'b1;
        end else begin
          if (trial != 0 && passed) high = trial_code;
          else if (trial != 0) low = trial_code + 1;
          if (low == high) begin
            trial_code = high;
            finished = 1'b1;
          end else begin
            trial_code = (low + high) / 2;
          end
        end
      end
      check(finished, "the reference search did not end");

      // RESULT
      expected = landing(threshold_value, floor_value);
      check(trial_code == expected, $sformatf("the reference search gives %0d, the lowest passing code %0d",
                                              trial_code, expected));
      if (done !== 1'b1) begin
        check(1'b0, $sformatf("not done after trial %0d: %s", trial - 1, state()));
        waited = 0;
        while (done !== 1'b1 && waited < 40) begin
          @(negedge clk);
          waited++;
        end
      end
      t_done = $realtime - HALF_PERIOD;
      check(code === 5'(expected), $sformatf("landed on %0d, expected %0d", code, expected));
      check(fail === (threshold_value > FULL_CODE), $sformatf("fail %b", fail));
      check(cmp_clk === 1'b0, "cmp_clk high after done");
      check(t_done - t_en - paused < DONE_LIMIT, $sformatf("done %0.1f ns after en with the clock running",
                                                           t_done - t_en - paused));

      // FROZEN
      repeat (12) begin
        @(negedge clk);
        check(code === 5'(expected) && done === 1'b1 && fail === (threshold_value > FULL_CODE)
              && cmp_clk === 1'b0 && run === 1'b1, $sformatf("moved after done: %s", state()));
      end

      drop_en();
    end
  endtask

  // SEQUENCE
  localparam logic [24:0] FLOORS = {5'd31, 5'd17, 5'd8, 5'd6, 5'd0};

  initial begin
    #(HALF_PERIOD / 2);
    clock_running = 1'b1;
    repeat (3) @(negedge clk);

    // Every threshold at every floor
    for (int index = 0; index < 5; index++)
      for (int level = 0; level <= FULL_CODE + 2; level++)
        calibrate(level, FLOORS[5 * index +: 5]);

    // en dropped in trial 0, mid-search and on the last trial, then a fresh calibration
    for (int index = 0; index < 5; index++) begin
      calibrate(13, FLOORS[5 * index +: 5], 2);
      calibrate(20, FLOORS[5 * index +: 5]);
      calibrate(9, FLOORS[5 * index +: 5], 11);
      calibrate(4, FLOORS[5 * index +: 5]);
      calibrate(27, FLOORS[5 * index +: 5], 21);
      calibrate(33, FLOORS[5 * index +: 5]);
      calibrate(0, FLOORS[5 * index +: 5], 6);
      calibrate(13, FLOORS[5 * index +: 5]);
    end

    // Clock held still in trial 0, in a strobe cycle and mid-search
    for (int level = 0; level <= FULL_CODE + 1; level += 3)
      for (int index = 0; index < 5; index++) begin
        calibrate(level, FLOORS[5 * index +: 5], -1, 1, 1'b0);
        calibrate(level, FLOORS[5 * index +: 5], -1, 7, 1'b1);
        calibrate(level, FLOORS[5 * index +: 5], -1, 14, 1'b0);
      end

    $display("logic.calibrations = %0d", calibrations);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
