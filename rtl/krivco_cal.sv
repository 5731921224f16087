// Tail-current calibration: binary search for the lowest DAC code whose amplitude passes.

`timescale 1ns / 10ps

module krivco_cal (
  input  logic       clk,
  input  logic       en,
  input  logic [4:0] floor,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       cmp_clk,
  output logic       done,
  output logic       fail,
  output logic       run
);

  localparam logic [4:0] FULL_CODE    = 5'd31;
  localparam logic [2:0] TRIAL_CYCLES = 3'd3;   // every trial is four cycles

  logic       en_meta;
  logic       searching;
  logic [2:0] count;                            // cycles left in the trial
  logic [4:0] low, high;
  logic [4:0] low_next, high_next;
  logic [4:0] mid;

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      run     <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run     <= en_meta;
    end

  // NEXT BOUNDS
  always_comb begin
    if (!searching) begin
      low_next  = floor;
      high_next = FULL_CODE;
    end else if (cmp) begin
      low_next  = low;
      high_next = code;
    end else begin
      low_next  = code + 5'd1;
      high_next = high;
    end
    mid = 5'(({1'b0, low_next} + {1'b0, high_next}) >> 1);
  end

  // TRIALS
  // Trial 0 is loaded while en is low and counts from the edge that sets run,
  // so full code lasts exactly one trial.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      searching <= 1'b0;
      count     <= TRIAL_CYCLES;
      low       <= 5'd0;
      high      <= FULL_CODE;
      code      <= FULL_CODE;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (run && !done) begin
      if (count != 3'd0) begin
        count   <= count - 3'd1;
        cmp_clk <= (count == 3'd1);
      end else begin
        cmp_clk <= 1'b0;
        count   <= TRIAL_CYCLES;
        if (!searching && !cmp) begin
          done <= 1'b1;
          fail <= 1'b1;
        end else if (low_next == high_next) begin
          code <= high_next;
          done <= 1'b1;
        end else begin
          searching <= 1'b1;
          low       <= low_next;
          high      <= high_next;
          code      <= mid;
        end
      end
    end

endmodule
