// Self-checking bench of clock_arbiter inside the real-number converter model.

`timescale 1ns / 1ps

module logic_bench;

  real vin = 3.0;
  real iload = 10e-6;
  real vout;

  saiflux_model dut (.vin(vin), .iload(iload), .vout(vout));

  string case_name;
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
    end
  endtask

  // OBSERVED SIGNALS
  // The stage clock is rebuilt from the listed signals as clock_select forms it.
  logic stage_clk;
  assign stage_clk = dut.in_range ? dut.clk_arb : dut.clk_ring;

  realtime last_event_rise = -1.0, last_expired_rise = -1.0, last_ring_edge = -1.0;
  bit comp2_high_reported = 1'b0;
  int arb_edges = 0, stage_edges = 0, retriggers = 0, handovers = 0, fallbacks = 0;
  int ring_rises = 0, range_falls = 0;
  real vout_min = 10.0, vout_max = -10.0;
  bit watching = 1'b0;

  realtime last_over_rise = -1.0, last_over_fall = -1.0, last_ring_any_edge = -1.0;
  always @(posedge dut.pfm_event) last_event_rise = $realtime;
  always @(posedge dut.over) last_over_rise = $realtime;
  always @(negedge dut.over) last_over_fall = $realtime;
  always @(dut.clk_ring) last_ring_any_edge = $realtime;
  always @(posedge dut.expired) last_expired_rise = $realtime;
  always @(dut.clk_ring) if (dut.expired === 1'b1) last_ring_edge = $realtime;
  always @(posedge dut.clk_ring) ring_rises++;
  always @(negedge dut.in_range) range_falls++;
  always @(stage_clk) stage_edges++;

  // COMP2 has reported V_OUT high once it was low at a rising ring edge, as
  // the arbiter samples it. A reset or a fall-back clears the record.
  always @(posedge dut.clk_ring) if (dut.in_range && !dut.pfm_event) comp2_high_reported = 1'b1;
  always @(negedge dut.in_range) comp2_high_reported = 1'b0;

  // MONITORS
  // Every output must be known once the model's first reset has passed.
  always @(dut.clk_sel or dut.ring_fast or dut.clk_arb)
    if ($realtime > 2.0)
      check((^{dut.clk_sel, dut.ring_fast, dut.clk_arb}) !== 1'bx,
            $sformatf("arbiter output unknown (%b%b%b)", dut.clk_sel, dut.ring_fast, dut.clk_arb));

  // The select moves only while the ring clock is low, except when COMP1's
  // reset clears it, and it rises only after COMP2 has reported V_OUT high.
  always @(dut.clk_sel) if ($realtime > 2.0) begin
    if (dut.clk_sel === 1'b1) begin
      handovers++;
      check(dut.clk_ring === 1'b0, "clk_sel rose while the ring clock was high");
      check(comp2_high_reported, "clk_sel rose before COMP2 reported V_OUT high");
      check(dut.in_range === 1'b1, "clk_sel rose during reset");
    end else if (dut.in_range === 1'b1) begin
      fallbacks++;
      comp2_high_reported = 1'b0;
      check(dut.clk_ring === 1'b0, "clk_sel fell while the ring clock was high");
    end
  end

  // In PFM every edge of clk_arb has a cause at the same instant: a rising
  // COMP2 edge, a rising expired while COMP2 is high, or a ring edge while
  // both are high. The check runs 1 ps after the edge, so that an edge made
  // by the select itself (a fall-back or a reset) is known as such.
  realtime last_select_change = -1.0;
  always @(dut.clk_sel) last_select_change = $realtime;

  task automatic judge_arb_edge(input realtime edge_time, input logic comp2);
    #0.001;
    if (dut.clk_sel === 1'b1 && last_select_change != edge_time) begin
      arb_edges++;
      if (edge_time != last_event_rise) begin
        retriggers++;
        check(comp2 === 1'b1, "clk_arb moved in PFM with COMP2 low");
        check(edge_time == last_expired_rise || edge_time == last_ring_edge,
              "clk_arb moved in PFM with no expired edge, nor a ring edge after the hold-off");
      end
    end
  endtask

  always @(dut.clk_arb)
    if ($realtime > 2.0) fork
      judge_arb_edge($realtime, dut.pfm_event);
    join_none

  // GUARD
  // over held high since before an instant blocks every toggle at that
  // instant. A change of over at the same instant as a clock edge is a race
  // that either outcome satisfies, so it is not judged. The ring passes the
  // arbiter unchanged during reset and up to the first falling ring edge
  // after it (ring_engaged below), so those edges are not judged either.
  bit ring_engaged = 1'b0;
  always @(negedge dut.in_range) ring_engaged = 1'b0;
  always @(negedge dut.clk_ring) if (dut.in_range === 1'b1) #0.001 ring_engaged = 1'b1;

  function automatic bit over_held(input realtime at);
    return dut.over === 1'b1 && last_over_rise < at;
  endfunction

  int over_blocked_edges = 0;
  always @(dut.clk_arb)
    if ($realtime > 2.0 && dut.in_range === 1'b1 && ring_engaged && over_held($realtime)) begin
      over_blocked_edges++;
      check(1'b0, "clk_arb moved while over was high");
    end

  // A mode change must not move clk_arb by itself. An edge at the same
  // instant is allowed only as the toggle that the mode before the change
  // makes at that ring edge: any ring edge in RING, and in PFM a ring edge
  // with COMP2 and expired high.
  realtime last_arb_edge = -1.0;
  always @(dut.clk_arb) last_arb_edge = $realtime;

  task automatic judge_select_change(input realtime at, input bit to_pfm, input logic comp2,
                                     input logic hold_off_passed, input bit held);
    #0.001;
    if (last_arb_edge == at) begin
      check(last_ring_any_edge == at, "clk_arb moved with the select and no ring edge");
      check(!held, "clk_arb moved with the select while over was high");
      if (!to_pfm)
        check(comp2 === 1'b1 && hold_off_passed === 1'b1,
              "clk_arb moved at a fall-back with no recovery toggle due");
    end
  endtask

  always @(dut.clk_sel)
    if ($realtime > 2.0 && dut.in_range === 1'b1) fork
      judge_select_change($realtime, dut.clk_sel === 1'b1, dut.pfm_event, dut.expired, over_held($realtime));
    join_none

  // In RING the stages follow the ring from the first falling ring edge after
  // COMP1's release, and every ring edge toggles them unless over is high.
  // Edges at a mode change are judged above.
  int ring_edges_missed = 0;

  task automatic judge_ring_edge(input realtime at, input bit held);
    #0.001;
    if (last_select_change != at && dut.clk_sel === 1'b0 && !held && last_over_fall != at
        && last_arb_edge != at) begin
      ring_edges_missed++;
      check(1'b0, "a ring edge in RING did not toggle the stages with over low");
    end
  endtask

  always @(dut.clk_ring)
    if ($realtime > 2.0 && dut.in_range === 1'b1 && ring_engaged && dut.clk_sel === 1'b0) fork
      judge_ring_edge($realtime, over_held($realtime));
    join_none

  always @(vout) if (watching) begin
    if (vout < vout_min) vout_min = vout;
    if (vout > vout_max) vout_max = vout;
  end

  // HELPERS
  task automatic clear_counts;
    arb_edges = 0;
    stage_edges = 0;
    retriggers = 0;
    handovers = 0;
    fallbacks = 0;
    ring_rises = 0;
    range_falls = 0;
    vout_min = 10.0;
    vout_max = -10.0;
  endtask

  // Mean of V_OUT over a window, sampled every 10 ns.
  task automatic vout_mean(input realtime span, output real mean);
    real sum = 0.0;
    int count = 0;
    repeat (int'(span / 10.0)) begin
      #10;
      sum += vout;
      count++;
    end
    mean = sum / count;
  endtask

  task automatic wait_handover(input realtime limit, output bit done);
    realtime start = $realtime;
    done = 1'b0;
    while (!done && $realtime - start < limit) begin
      #10;
      done = (dut.clk_sel === 1'b1);
    end
  endtask

  // CASES
  real mean;
  bit done;
  realtime mark, fallback_time;

  // V_OUT starts at 0 V, so the load is a resistor (100 kOhm as in the
  // transistor start-up bench) rather than a current that would drive it negative.
  task automatic case_startup;
    bit resistive = 1'b1;
    fork
      while (resistive) begin
        iload = vout / 100e3;
        #10;
      end
    join_none
    vin = 0.0;
    for (int step = 1; step <= 500; step++) begin
      #100 vin = 3.0 * step / 500.0;
    end
    watching = 1'b1;
    #100us;
    check(handovers >= 1, "no hand-over to PFM within 150 us of the ramp's start");
    check(dut.clk_sel === 1'b1, "not in PFM 150 us after the ramp's start");
    clear_counts();
    vout_mean(50us, mean);
    $display("startup vout_mean_v = %0.4f, toggles = %0d", mean, stage_edges);
    check(mean > 0.96 && mean < 1.04, $sformatf("V_OUT mean %0.3f V after start-up", mean));
    check(dut.in_range === 1'b1 && fallbacks == 0, "left PFM after start-up");
    resistive = 1'b0;
  endtask

  // COMP2 is held high from the model's reset, so the arbiter must stay in
  // RING until it is released and then hand over within a few ring cycles.
  // The ring toggles the stages only while the guard reads V_OUT below its
  // trip, which the ring-edge monitor judges edge by edge.
  task automatic case_handover;
    force dut.pfm_event = 1'b1;
    watching = 1'b1;
    #20us;
    $display("handover: %0d stage edges in 20 us of RING, V_OUT up to %0.4f V", stage_edges, vout_max);
    check(handovers == 0 && dut.clk_sel === 1'b0, "handed over while COMP2 reported V_OUT low");
    check(stage_edges > 0, "the ring did not clock the stages in RING");
    check(vout_max < 1.10, $sformatf("V_OUT reached %0.3f V in RING", vout_max));
    release dut.pfm_event;
    mark = $realtime;
    wait_handover(20us, done);
    check(done, "no hand-over within 20 us of COMP2's release");
    $display("handover after %0.2f us", ($realtime - mark) / 1000.0);
    #20us;
    check(fallbacks == 0 && dut.clk_sel === 1'b1, "left PFM after the hand-over");
  endtask

  // 1 to 100 uA in 100 ns, as in the transistor load-step bench, at the
  // supply given by +vin (2.9 and 3.3 V there). A retrigger is required with
  // +retrigger=1 only, because at 3.3 V one 67 pC toggle can lift V_OUT above
  // 1.0 V within the hold-off.
  task automatic case_heavy_step;
    int want_retrigger = 0;
    void'($value$plusargs("retrigger=%d", want_retrigger));
    iload = 1e-6;
    wait_handover(20us, done);
    check(done, "no hand-over at 1 uA");
    #150us;
    clear_counts();
    watching = 1'b1;
    for (int step = 1; step <= 10; step++) #10 iload = 1e-6 + 99e-6 * step / 10.0;
    #40us;
    $display("heavy_step toggles = %0d, retriggers = %0d, vout_min_v = %0.4f", arb_edges, retriggers,
             vout_min);
    if (want_retrigger) check(retriggers >= 1, "no retrigger while COMP2 stayed high after the step");
    check(fallbacks == 0 && range_falls == 0, "left PFM during the load step");
    clear_counts();
    vout_mean(20us, mean);
    $display("heavy_step vout_mean_v = %0.4f at 100 uA", mean);
    check(mean > 0.96 && mean < 1.04, $sformatf("V_OUT mean %0.3f V at 100 uA", mean));
  endtask

  // Steady PFM at 1, 10 and 100 uA must never fall back to RING.
  task automatic case_steady;
    real loads[3];
    loads = '{1e-6, 10e-6, 100e-6};
    iload = loads[0];
    wait_handover(20us, done);
    check(done, "no hand-over at 1 uA");
    foreach (loads[index]) begin
      iload = loads[index];
      #200us;
      clear_counts();
      vout_mean(800us, mean);
      $display("steady %0.0f uA: vout_mean_v = %0.4f, toggles = %0d", loads[index] * 1e6, mean, arb_edges);
      check(fallbacks == 0 && range_falls == 0, "left PFM at a steady load");
      check(mean > 0.96 && mean < 1.04, $sformatf("V_OUT mean %0.3f V", mean));
    end
  endtask

  // Hand-over at 10 uA, then a 10 kOhm load to 1.0 V until servo is cleared.
  bit servo = 1'b0;

  task automatic resistive_load_in_pfm;
    iload = 10e-6;
    wait_handover(20us, done);
    check(done, "no hand-over at 10 uA");
    #50us;
    servo = 1'b1;
    fork
      while (servo) begin
        iload = (vout - 1.0) / 10e3;
        #10;
      end
    join_none
  endtask

  // COMP2 is held low so that no PFM edge comes, and a 10 kOhm load to 1.0 V
  // stands in for the load so that V_OUT stays clear of COMP1's threshold
  // while the watchdog counts.
  task automatic case_watchdog;
    resistive_load_in_pfm();
    @(posedge dut.pfm_event);
    #1 force dut.pfm_event = 1'b0;
    mark = $realtime;
    clear_counts();
    @(negedge dut.clk_sel);
    fallback_time = $realtime;
    #0.001;
    $display("watchdog fall-back after %0.1f us and %0d rising ring edges", (fallback_time - mark) / 1000.0,
             ring_rises);
    check(ring_rises >= 24 && ring_rises <= 25, $sformatf("fall-back after %0d ring cycles", ring_rises));
    check(fallback_time - mark >= 2.4e6, "fall-back sooner than 2.4 ms");
    check(range_falls == 0, "COMP1 reset the arbiter before the watchdog");
    check(dut.ring_fast === 1'b1, "ring_fast low after the fall-back");
    release dut.pfm_event;
    servo = 1'b0;
    iload = 10e-6;
    wait_handover(50us, done);
    check(done, "no return to PFM after the fall-back");
    #50us;
    clear_counts();
    vout_mean(20us, mean);
    check(mean > 0.96 && mean < 1.04, $sformatf("V_OUT mean %0.3f V after the return to PFM", mean));
  endtask

  // Two COMP2 events of 100 ns follow every rising ring edge, 20 and 40 us
  // after it, so two toggles fall into every slow ring cycle. A PFM edge then
  // comes in every ring cycle and the watchdog must never fire.
  task automatic case_watchdog_paired_edges;
    int pulses = 0;
    resistive_load_in_pfm();
    force dut.pfm_event = 1'b0;
    clear_counts();
    mark = $realtime;
    while ($realtime - mark < 5e6 && fallbacks == 0) begin
      @(posedge dut.clk_ring);
      repeat (2) begin
        #20us force dut.pfm_event = 1'b1;
        #100 force dut.pfm_event = 1'b0;
        pulses++;
      end
    end
    $display("watchdog_paired_edges: %0d COMP2 events, %0d rising ring edges, %0d fall-backs", pulses,
             ring_rises, fallbacks);
    check(fallbacks == 0, "fell back to RING while a PFM edge came in every ring cycle");
    check(range_falls == 0, "COMP1 reset the arbiter");
    release dut.pfm_event;
    servo = 1'b0;
  endtask

  task automatic settled_pfm_at_10u;
    iload = 10e-6;
    wait_handover(20us, done);
    check(done, "no hand-over at 10 uA");
    #30us;
  endtask

  // COMP2 stuck low: COMP1 and the ring must keep the stages clocked and hold
  // V_OUT between COMP1's trip and a few ring toggles above it.
  task automatic case_comp2_stuck_low;
    settled_pfm_at_10u();
    force dut.pfm_event = 1'b0;
    #100us;
    clear_counts();
    watching = 1'b1;
    for (int window = 0; window < 4; window++) begin
      stage_edges = 0;
      vout_mean(50us, mean);
      $display("comp2_stuck_low window %0d: vout_mean_v = %0.4f, stage toggles = %0d", window, mean, stage_edges);
      check(stage_edges > 0, "no stage toggle in a 50 us window");
    end
    $display("comp2_stuck_low vout from %0.4f to %0.4f V, %0d COMP1 resets", vout_min, vout_max, range_falls);
    check(range_falls >= 4, "COMP1 reset the arbiter fewer than four times in 200 us");
    check(vout_min > 0.86 && vout_max < 1.10, $sformatf("V_OUT from %0.3f to %0.3f V", vout_min, vout_max));
    release dut.pfm_event;
  endtask

  // COMP2 stuck high: the guard holds V_OUT near its trip. Toggles come only
  // while over is low, and during a long hold the watchdog may take the
  // arbiter back to RING, where the guard goes on gating the ring.
  task automatic case_comp2_stuck_high;
    settled_pfm_at_10u();
    force dut.pfm_event = 1'b1;
    clear_counts();
    watching = 1'b1;
    for (int window = 0; window < 4; window++) begin
      stage_edges = 0;
      vout_mean(50us, mean);
      $display("comp2_stuck_high window %0d: vout_mean_v = %0.4f, stage toggles = %0d", window, mean,
               stage_edges);
      check(stage_edges > 0, "no stage toggle in a 50 us window");
      check(mean > 0.96 && mean < 1.10, $sformatf("V_OUT mean %0.3f V", mean));
    end
    $display("comp2_stuck_high vout from %0.4f to %0.4f V, %0d retriggers, %0d fall-backs, %0d COMP1 resets",
             vout_min, vout_max, retriggers, fallbacks, range_falls);
    check(vout_max < 1.10, $sformatf("V_OUT reached %0.3f V", vout_max));
    check(range_falls == 0, "COMP1 reset the arbiter with COMP2 stuck high");
    release dut.pfm_event;
  endtask

  // RING AGAINST TOGGLE RATE
  // The bench drives the ring itself at a fixed period, so that COMP2 events
  // come at exactly +ratio times the ring rate, and sweeps their phase in
  // eighths of their own period. Each phase runs 30 ring cycles, and the
  // watchdog must never fire.
  task automatic case_watchdog_ratio;
    real ratio = 1.0;
    realtime ring_period = 24us;
    realtime spacing, start;
    int events;
    void'($value$plusargs("ratio=%f", ratio));
    resistive_load_in_pfm();
    force dut.pfm_event = 1'b0;
    force dut.clk_ring = 1'b0;
    #(ring_period / 2);
    fork
      forever begin
        #(ring_period / 2) force dut.clk_ring = 1'b1;
        #(ring_period / 2) force dut.clk_ring = 1'b0;
      end
    join_none
    spacing = ring_period / ratio;
    clear_counts();
    for (int phase = 0; phase < 8; phase++) begin
      events = 0;
      @(posedge dut.clk_ring);
      start = $realtime;
      #(spacing * phase / 8.0);
      while ($realtime - start < 30 * ring_period) begin
        force dut.pfm_event = 1'b1;
        #100 force dut.pfm_event = 1'b0;
        events++;
        #(spacing - 100);
      end
      $display("watchdog_ratio %0.2f phase %0d/8: %0d COMP2 events, %0d fall-backs so far", ratio, phase, events,
               fallbacks);
    end
    check(fallbacks == 0, $sformatf("fell back to RING %0d times with COMP2 events at %0.2f times the ring rate",
                                    fallbacks, ratio));
    check(range_falls == 0, "COMP1 reset the arbiter");
    disable fork;
    release dut.clk_ring;
    release dut.pfm_event;
    servo = 1'b0;
  endtask

  // GUARD AT MODE CHANGES
  // COMP2 is forced high and over is forced high, so no toggle comes and the
  // watchdog returns to RING. over then toggles every 61 ns from a phase that
  // moves by 1/16 of the fast ring's half period each round, across the
  // fall-back's falling ring edge. COMP2 is then forced low after a rising
  // ring edge, and over toggles again across the hand-over, from a phase that
  // moves by 1/16 of a whole fast ring period. The monitors judge every edge.
  task automatic case_over_mode_changes;
    realtime half_period = 250.0;
    settled_pfm_at_10u();
    iload = 1e-6;
    #30us;
    clear_counts();
    watching = 1'b1;
    for (int phase = 0; phase < 16; phase++) begin
      force dut.over = 1'b1;
      #20 force dut.pfm_event = 1'b1;
      done = 1'b0;
      fork
        begin
          @(posedge dut.arbiter.timeout);
          done = 1'b1;
        end
        #50us;
      join_any
      disable fork;
      check(done, "the watchdog did not fire within 50 us of a held-off COMP2 event");
      #(half_period * phase / 16.0 + 0.3);
      repeat (50) #61 force dut.over = !dut.over;
      check(dut.clk_sel === 1'b0, "no fall-back with every toggle held off");

      force dut.over = 1'b1;
      @(posedge dut.clk_ring);
      #10 force dut.pfm_event = 1'b0;
      #(2.0 * half_period * phase / 16.0 + 0.3);
      repeat (50) #61 force dut.over = !dut.over;
      check(dut.clk_sel === 1'b1, "no hand-over after COMP2 was forced low");

      force dut.over = 1'b0;
      release dut.over;
      release dut.pfm_event;
      #30us;
    end
    $display("over_mode_changes: %0d hand-overs, %0d fall-backs, %0d toggles in PFM, V_OUT %0.4f to %0.4f V",
             handovers, fallbacks, arb_edges, vout_min, vout_max);
    check(handovers == 16 && fallbacks == 16, "a round did not change mode twice");
    check(range_falls == 0, "COMP1 reset the arbiter");
  endtask

  // COMP1 drops out a few ns after a stage toggle, while the strings settle.
  task automatic case_comp1_dropout;
    iload = 100e-6;
    wait_handover(20us, done);
    check(done, "no hand-over at 100 uA");
    #30us;
    @(dut.clk_arb);
    #5 force dut.in_range = 1'b0;
    #1;
    check(dut.clk_sel === 1'b0, "clk_sel still high 1 ns into the reset");
    check(dut.ring_fast === 1'b1, "ring_fast low during the reset");
    clear_counts();
    repeat (200) begin
      #10;
      check(dut.clk_arb === dut.clk_ring, "clk_arb does not follow the ring during the reset");
    end
    check(handovers == 0 && dut.clk_sel === 1'b0, "clk_sel rose during the reset");
    check(stage_edges > 0, "no stage toggle during the reset");
    release dut.in_range;
    wait_handover(20us, done);
    check(done, "no hand-over after COMP1 came back");
    #30us;
    clear_counts();
    vout_mean(20us, mean);
    $display("comp1_dropout vout_mean_v = %0.4f after recovery", mean);
    check(mean > 0.96 && mean < 1.04, $sformatf("V_OUT mean %0.3f V after recovery", mean));
  endtask

  // SEQUENCE
  initial begin
    real given_vin;
    if ($value$plusargs("vin=%f", given_vin)) vin = given_vin;
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    if (case_name == "startup") case_startup();
    else if (case_name == "handover") case_handover();
    else if (case_name == "steady") case_steady();
    else if (case_name == "heavy_step") case_heavy_step();
    else if (case_name == "watchdog") case_watchdog();
    else if (case_name == "watchdog_paired_edges") case_watchdog_paired_edges();
    else if (case_name == "comp2_stuck_low") case_comp2_stuck_low();
    else if (case_name == "comp2_stuck_high") case_comp2_stuck_high();
    else if (case_name == "comp1_dropout") case_comp1_dropout();
    else if (case_name == "watchdog_ratio") case_watchdog_ratio();
    else if (case_name == "over_mode_changes") case_over_mode_changes();
    else begin
      $display("error: unknown case %s", case_name);
      $fatal(1);
    end
    $display("case %s checks = %0d", case_name, checks);
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
