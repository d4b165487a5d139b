// Reset test of clock_arbiter, which must leave no output bit unknown after reset.

`timescale 1ns / 1ps

module reset_test;

  logic in_range = 1'b0;
  logic pfm_event = 1'b0;
  logic clk_ring = 1'b0;
  logic expired = 1'b0;
  logic over = 1'b0;
  logic [2:0] out;

  clock_arbiter dut (.in({in_range, pfm_event, clk_ring, expired, over}), .out(out));

  // CLOCKS
  // The three periods share no factor, so their edges meet in every order.
  always #200 clk_ring = !clk_ring;
  always #(1ns * 137) expired = !expired;
  logic comp2_running = 1'b1;
  always begin
    #(1ns * 311) pfm_event = comp2_running;
    #(1ns * 173) pfm_event = 1'b0;
  end

  // CHECK
  int samples = 0;
  int unknown = 0;
  int pfm_samples = 0;
  int mode_changes = 0;
  logic checking = 1'b0;

  task automatic sample;
    if (checking) begin
      samples++;
      if (out[2] === 1'b1) pfm_samples++;
      for (int bit_index = 0; bit_index < 3; bit_index++)
        if (out[bit_index] !== 1'b0 && out[bit_index] !== 1'b1) unknown++;
    end
  endtask

  always @(clk_ring) begin #1 sample(); end
  always @(pfm_event) begin #1 sample(); end
  always @(expired) begin #1 sample(); end
  always @(out[2]) if (checking) mode_changes++;

  // SEQUENCE
  // in_range rises on a ring edge, the closest race that zero-delay
  // simulation allows. COMP2 then stops for longer than the watchdog's 24
  // cycles and starts again, and in_range falls once more in PFM.
  initial begin
    #3000 in_range = 1'b1;
    #3 checking = 1'b1;
    #15000 comp2_running = 1'b0;
    #15000 comp2_running = 1'b1;
    #10000 in_range = 1'b0;
    checking = 1'b0;
    #1000 in_range = 1'b1;
    #3 checking = 1'b1;
    #20000;
    $display("reset_samples = %0d", samples);
    $display("reset_pfm_samples = %0d", pfm_samples);
    $display("reset_mode_changes = %0d", mode_changes);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
