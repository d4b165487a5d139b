// Clock arbiter between the start-up ring and the PFM toggle flip-flop.

module clock_arbiter (
    input  logic [3:0] in,   // {in_range, pfm_event, clk_ring, expired}
    output logic [2:0] out   // {clk_sel, ring_fast, clk_arb}
);

  localparam int WatchdogCycles = 24;

  logic in_range, pfm_event, clk_ring, expired;
  assign {in_range, pfm_event, clk_ring, expired} = in;

  logic pfm_mode;          // 1 = PFM, 0 = RING
  logic released;          // pfm_event seen low at the last rising ring edge
  logic timeout;
  logic event_toggle, expire_toggle, rise_toggle, fall_toggle;
  logic rise_mark, fall_mark;
  logic [4:0] idle_cycles;

  // TOGGLE STATE
  // The PFM clock is the parity of four toggle bits, one for each clock
  // that may toggle it, so no bit is written from two clock domains.
  logic tff;
  assign tff = event_toggle ^ expire_toggle ^ rise_toggle ^ fall_toggle;

  // HAND-OVER AND FALL-BACK
  // The mode changes only on a falling ring edge, so the select moves while
  // the ring clock is low and the PFM clock is still at its reset value.
  always_ff @(negedge clk_ring or negedge in_range) begin
    if (!in_range) pfm_mode <= 1'b0;
    else if (!pfm_mode) pfm_mode <= released && !pfm_event;
    else if (timeout) pfm_mode <= 1'b0;
  end

  always_ff @(posedge clk_ring or negedge in_range) begin
    if (!in_range) released <= 1'b0;
    else released <= !pfm_event;
  end

  // COMP2 EDGES
  logic event_clear;
  assign event_clear = !in_range || !pfm_mode;

  always_ff @(posedge pfm_event or posedge event_clear) begin
    if (event_clear) event_toggle <= 1'b0;
    else event_toggle <= !event_toggle;
  end

  // RETRIGGER
  // While COMP2 still reports V_OUT low, each rising edge of expired toggles
  // again. expired falls within a few ns of every toggle and rises once the
  // hold-off has passed, so the retrigger rate is set by the hold-off and not
  // by the ring phase.
  always_ff @(posedge expired or posedge event_clear) begin
    if (event_clear) expire_toggle <= 1'b0;
    else if (pfm_event) expire_toggle <= !expire_toggle;
  end

  // A COMP2 edge that lands within a bridge delay of an expired edge toggles
  // twice and leaves the clock where it was, with expired high. A ring edge
  // then toggles once, but only if the parity has not moved since the ring
  // edge before it.
  logic rise_fire, fall_fire;
  assign rise_fire = pfm_mode && pfm_event && expired && (tff == fall_mark);
  assign fall_fire = pfm_mode && pfm_event && expired && (tff == rise_mark);

  always_ff @(posedge clk_ring or negedge in_range) begin
    if (!in_range) begin
      rise_toggle <= 1'b0;
      rise_mark   <= 1'b0;
    end else if (!pfm_mode) begin
      rise_toggle <= 1'b0;
      rise_mark   <= 1'b0;
    end else begin
      rise_toggle <= rise_toggle ^ rise_fire;
      rise_mark   <= tff ^ rise_fire;
    end
  end

  always_ff @(negedge clk_ring or negedge in_range) begin
    if (!in_range) begin
      fall_toggle <= 1'b0;
      fall_mark   <= 1'b0;
    end else if (!pfm_mode) begin
      fall_toggle <= 1'b0;
      fall_mark   <= 1'b0;
    end else begin
      fall_toggle <= fall_toggle ^ fall_fire;
      fall_mark   <= tff ^ fall_fire;
    end
  end

  // WATCHDOG
  logic active;
  assign active = rise_fire || (tff != rise_mark);

  always_ff @(posedge clk_ring or negedge in_range) begin
    if (!in_range) begin
      idle_cycles <= '0;
      timeout     <= 1'b0;
    end else if (!pfm_mode || active) begin
      idle_cycles <= '0;
      timeout     <= 1'b0;
    end else if (idle_cycles == 5'(WatchdogCycles - 1)) begin
      timeout <= 1'b1;
    end else begin
      idle_cycles <= idle_cycles + 5'd1;
    end
  end

  // OUTPUTS
  logic clk_sel, ring_fast, clk_arb;
  assign clk_sel   = pfm_mode;
  assign ring_fast = !pfm_mode || pfm_event;
  assign clk_arb   = pfm_mode ? tff : clk_ring;
  assign out = {clk_sel, ring_fast, clk_arb};

endmodule
