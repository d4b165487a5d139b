// Clock arbiter between the start-up ring and the PFM toggle flip-flop.

module clock_arbiter (
    input  logic [4:0] in,   // {in_range, pfm_event, clk_ring, expired, over}
    output logic [2:0] out   // {clk_sel, ring_fast, clk_arb}
);

  localparam int WatchdogCycles = 24;

  logic in_range, pfm_event, clk_ring, expired, over;
  assign {in_range, pfm_event, clk_ring, expired, over} = in;

  logic pfm_mode;          // 1 = PFM, 0 = RING
  logic engaged;           // stage clock taken from the toggle parity
  logic released;          // pfm_event seen low at the last rising ring edge
  logic timeout;
  logic event_toggle, expire_toggle, rise_toggle, fall_toggle;
  logic rise_mark, fall_mark;
  logic event_flag, expire_flag;         // set apart from their seen copies by a toggle
  logic event_seen, expire_seen;         // flags as the last rising ring edge copied them
  logic event_seen_last, expire_seen_last;
  logic fall_fired;                      // a PFM recovery toggle at the last falling ring edge
  logic [4:0] idle_cycles;

  // TOGGLE STATE
  // The stage clock is the parity of four toggle bits, one for each clock
  // that may toggle it, so no bit is written from two clock domains. The
  // parity runs on through both modes, so a mode change never moves it.
  logic tff;
  assign tff = event_toggle ^ expire_toggle ^ rise_toggle ^ fall_toggle;

  // HAND-OVER AND FALL-BACK
  // The mode changes only on a falling ring edge, and only the toggle bits
  // drive the stage clock on either side of it.
  always_ff @(negedge clk_ring or negedge in_range) begin
    if (!in_range) pfm_mode <= 1'b0;
    else if (!pfm_mode) pfm_mode <= engaged && released && !pfm_event;
    else if (timeout) pfm_mode <= 1'b0;
  end

  always_ff @(posedge clk_ring or negedge in_range) begin
    if (!in_range) released <= 1'b0;
    else released <= !pfm_event;
  end

  // The ring passes straight through until the first falling ring edge after
  // reset, where the parity (then 0) takes over with the ring low. over
  // cannot hold that half period, but V_OUT is then near COMP1's release,
  // well under the guard's trip.
  always_ff @(negedge clk_ring or negedge in_range) begin
    if (!in_range) engaged <= 1'b0;
    else engaged <= 1'b1;
  end

  // COMP2 EDGES
  // pfm_mode and over come from other clocks. A toggle that races either of
  // them is either taken or left to the ring-edge recovery below.

  always_ff @(posedge pfm_event or negedge in_range) begin
    if (!in_range) begin
      event_toggle <= 1'b0;
      event_flag   <= 1'b0;
    end else if (pfm_mode && !over) begin
      event_toggle <= !event_toggle;
      event_flag   <= !event_seen;
    end
  end

  // RETRIGGER
  // While COMP2 still reports V_OUT low, each rising edge of expired toggles
  // again. expired falls within a few ns of every toggle and rises once the
  // hold-off has passed, so the retrigger rate is set by the hold-off and not
  // by the ring phase.
  always_ff @(posedge expired or negedge in_range) begin
    if (!in_range) begin
      expire_toggle <= 1'b0;
      expire_flag   <= 1'b0;
    end else if (pfm_mode && pfm_event && !over) begin
      expire_toggle <= !expire_toggle;
      expire_flag   <= !expire_seen;
    end
  end

  // RING EDGES
  // In RING every ring edge toggles unless over is high. In PFM a ring edge
  // toggles only while COMP2 and expired are both high and the parity has not
  // moved since the ring edge before it. That covers a COMP2 edge that lands
  // within a bridge delay of an expired edge (two toggles, clock unmoved) and
  // a toggle that over held back.
  logic rise_fire, fall_fire;
  assign rise_fire = engaged && !over
                   && (!pfm_mode || (pfm_event && expired && (tff == fall_mark)));
  assign fall_fire = engaged && !over
                   && (!pfm_mode || (pfm_event && expired && (tff == rise_mark)));

  always_ff @(posedge clk_ring or negedge in_range) begin
    if (!in_range) begin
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
      fall_fired  <= 1'b0;
    end else begin
      fall_toggle <= fall_toggle ^ fall_fire;
      fall_mark   <= tff ^ fall_fire;
      fall_fired  <= pfm_mode && fall_fire;
    end
  end

  // WATCHDOG
  // A COMP2 or expired toggle sets its flag apart from its seen copy, and each
  // rising ring edge copies the flag once. The copy that changed is read one
  // ring cycle later, so one sample serves both the acknowledge and the
  // decision, and any number of toggles in a ring cycle counts as activity.
  logic active;
  assign active = rise_fire || fall_fired
                || (event_seen != event_seen_last) || (expire_seen != expire_seen_last);

  always_ff @(posedge clk_ring or negedge in_range) begin
    if (!in_range) begin
      event_seen       <= 1'b0;
      expire_seen      <= 1'b0;
      event_seen_last  <= 1'b0;
      expire_seen_last <= 1'b0;
    end else begin
      event_seen       <= event_flag;
      expire_seen      <= expire_flag;
      event_seen_last  <= event_seen;
      expire_seen_last <= expire_seen;
    end
  end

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
  assign clk_arb   = engaged ? tff : clk_ring;
  assign out = {clk_sel, ring_fast, clk_arb};

endmodule
