// Real-number model of the Saiflux converter around the product's clock arbiter.
`timescale 1ns / 1ps

module saiflux_model (
    input  real vin,
    input  real iload,
    output real vout
);

  // ARBITER SIGNALS
  logic in_range;      // COMP1
  wire  pfm_event;     // COMP2 at the arbiter's input bridge, high while V_OUT is low
  logic comp2_out;     // COMP2's output crossing V_OUT/2
  logic comp2_bridge;  // comp2_out after the output edge's delay
  logic clk_ring;
  logic expired;       // boost_timer hold-off passed
  logic over;          // guard, V_OUT above its trip
  logic clk_sel, ring_fast, clk_arb;
  logic clk_select;    // clock_select's choice
  logic clk;           // stage clock after the level shift and clock_select
  logic clk_stage;     // the switches, after nonoverlap and the drivers

  clock_arbiter arbiter (
      .in ({in_range, pfm_event, clk_ring, expired, over}),
      .out({clk_sel, ring_fast, clk_arb})
  );

  assign clk_select = in_range ? clk_arb : clk_ring;

  // PARAMETERS
  // Defaults are round figures near the plan's, for runs with no fit such as the logic bench.
  // The model bench and the make targets give every fitted value as a plusarg.
  real cfly_pf, rsw_ohm, cout_pf, cbottom_pf, cgate_pf;
  real iq_vin_na, iq_vout_na, iring_fast_ua;
  real qboost_pc, iboost_ua, boost_us, hold_first_us, hold_burst_us, warm_us;
  real extend_boost, extend_us;
  real guard_trip_v, guard_delay_us;
  real comp2_floor_na, comp2_t0_ns, comp2_qa_fc, comp2_qb_fc_mv, comp2_offset_mv;
  real bridge_rise_ns, bridge_rise_fc, bridge_fall_ns, bridge_fall_fc;
  real comp2_rel_t0_ns, comp2_rel_qa_fc, comp2_rel_qb_fc_mv, comp2_hyst_mv;
  real lcm_gain, lcm_floor_na, lcm_vout_ratio, lcm_cycles, lcm_start_na, cl_pf, cs_pf;
  real vref1, vref2, range_in_v, range_out_v;
  real ring_fast_mhz, ring_slow_khz, q_ring_slow_pc;
  real shift_ns, drive_ns;
  real vout_start, fine_ns, coarse_ns;

  function automatic real arg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    cfly_pf            = arg("cfly_pf", 49.9);
    rsw_ohm            = arg("rsw_ohm", 930.0);
    cout_pf            = arg("cout_pf", 1100.0);
    cbottom_pf         = arg("cbottom_pf", 0.9);
    cgate_pf           = arg("cgate_pf", 0.2);
    iq_vin_na          = arg("iq_vin_na", 60.0);
    iq_vout_na         = arg("iq_vout_na", 200.0);
    iring_fast_ua      = arg("iring_fast_ua", 1.0);
    qboost_pc          = arg("qboost_pc", 1.6);
    iboost_ua          = arg("iboost_ua", 1.0);
    boost_us           = arg("boost_us", 0.9);
    hold_first_us      = arg("hold_first_us", 0.45);
    hold_burst_us      = arg("hold_burst_us", 0.26);
    warm_us            = arg("warm_us", 0.3);
    extend_boost       = arg("extend_boost", 0.0);
    extend_us          = arg("extend_us", 1.5);
    guard_trip_v       = arg("guard_trip_v", 1.03);
    guard_delay_us     = arg("guard_delay_us", 0.1);
    comp2_floor_na     = arg("comp2_floor_na", 50.0);
    comp2_t0_ns        = arg("comp2_t0_ns", 60.0);
    comp2_qa_fc        = arg("comp2_qa_fc", 5.0);
    comp2_qb_fc_mv     = arg("comp2_qb_fc_mv", 20.0);
    comp2_offset_mv    = arg("comp2_offset_mv", 0.0);
    bridge_rise_ns     = arg("bridge_rise_ns", 5.0);
    bridge_rise_fc     = arg("bridge_rise_fc", 2.0);
    bridge_fall_ns     = arg("bridge_fall_ns", 5.0);
    bridge_fall_fc     = arg("bridge_fall_fc", 2.0);
    comp2_rel_t0_ns    = arg("comp2_rel_t0_ns", 60.0);
    comp2_rel_qa_fc    = arg("comp2_rel_qa_fc", 5.0);
    comp2_rel_qb_fc_mv = arg("comp2_rel_qb_fc_mv", 20.0);
    comp2_hyst_mv      = arg("comp2_hyst_mv", 3.0);
    lcm_gain           = arg("lcm_gain", 1.0);
    lcm_floor_na       = arg("lcm_floor_na", 1.2);
    lcm_vout_ratio     = arg("lcm_vout_ratio", 2.25);
    lcm_cycles         = arg("lcm_cycles", 50.0);
    lcm_start_na       = arg("lcm_start_na", -1.0);
    cl_pf              = arg("cl_pf", 2.5);
    cs_pf              = arg("cs_pf", 50.0);
    vref1              = arg("vref1", 0.4);
    vref2              = arg("vref2", 0.3);
    range_in_v         = arg("range_in_v", 0.90);
    range_out_v        = arg("range_out_v", 0.88);
    ring_fast_mhz      = arg("ring_fast_mhz", 2.0);
    ring_slow_khz      = arg("ring_slow_khz", 8.0);
    q_ring_slow_pc     = arg("q_ring_slow_pc", 10.0);
    shift_ns           = arg("shift_ns", 25.0);
    drive_ns           = arg("drive_ns", 15.0);
    vout_start         = arg("vout_start", 1.0);
    fine_ns            = arg("fine_ns", 5.0);
    coarse_ns          = arg("coarse_ns", 20.0);
  end

  // CLOCK PATH
  // Transport delays, so a short pulse of the arbiter still reaches the stages.
  always @(clk_select) clk <= #(shift_ns) clk_select;
  real t_stage_edge;
  always @(clk) begin
    t_stage_edge = $realtime * 1e-9 + drive_ns * 1e-9;
    clk_stage <= #(drive_ns) clk;
  end

  // STATE
  real v_unit_a, v_unit_b;     // voltage of each flying unit, stage A and B
  real q_vin, q_vout_load;     // charge drawn from VIN, delivered to the load
  real i_adp, i_tail;
  real x_node, i_source;       // monitor's hold node X and its source
  real progress;               // COMP2 decision, 1 when it switches
  real ring_phase;
  real t_now, t_toggle, t_arb_edge, t_last_cycle, t_boost_end, t_expire;
  logic boost, burst, clk_seen;
  int unsigned toggles;

  // COMP2 OUTPUT EDGE
  // COMP2's output stage is current-limited, so the bridge's threshold follows its half-swing
  // crossing by a time that falls with the tail current.
  // The fitted line may cross zero at large tails, so the delay is held at zero or more.
  real edge_ns;
  always @(comp2_out) begin
    edge_ns = comp2_out ? bridge_rise_ns + bridge_rise_fc * 1e-6 / i_tail : bridge_fall_ns + bridge_fall_fc * 1e-6 / i_tail;
    if (edge_ns < 0.0) edge_ns = 0.0;
    comp2_bridge <= #(edge_ns) comp2_out;
  end

  // A bench may force pfm_event as a stuck COMP2, and the release must hand it back to COMP2
  // at once, so it is a net.
  assign pfm_event = comp2_bridge;

  // COMP2 DELAY LAW
  // The time to switch at a constant overdrive is t0 + (qa + qb / overdrive) / tail, so the
  // decision integrates 1 / delay while the overdrive and the tail change.
  function automatic real decide_rate(input real t0_ns, input real qa_fc, input real qb_fc_mv,
                                      input real overdrive, input real tail);
    real delay;
    delay = t0_ns * 1e-9 + (qa_fc * 1e-15 + qb_fc_mv * 1e-18 / overdrive) / tail;
    return 1.0 / delay;
  endfunction

  // STRING SETTLING
  // Phase 1 holds two strings of three units and three switches between VIN and V_OUT, phase 2
  // three strings of two units and two switches between V_OUT and VSS. Both settle with
  // R_sw C_fly, towards (VIN - V_OUT) / 3 and V_OUT / 2 a unit.
  task automatic settle(inout real v_unit, input logic phase_in, input real dt,
                        inout real dq_in, inout real dq_out);
    real c, target, v_new;
    c = cfly_pf * 1e-12;
    target = phase_in ? (vin - vout) / 3.0 : vout / 2.0;
    v_new = target + (v_unit - target) * $exp(-dt / (rsw_ohm * c));
    if (phase_in) begin
      dq_in  += 2.0 * c * (v_new - v_unit);
      dq_out += 2.0 * c * (v_new - v_unit);
    end else begin
      dq_out += 3.0 * c * (v_unit - v_new);
    end
    v_unit = v_new;
  endtask

  // BOOST TIMER
  // Every clk_arb edge restarts the boost and drops expired at once. A toggle that comes while
  // the boost has run for t_warm or longer, so the burst detector has warmed, gets the short
  // hold-off.
  real t_boost_start;
  always @(clk_arb) begin
    t_now = $realtime * 1e-9;
    if (!boost) t_boost_start = t_now;
    t_expire = t_now + 1e-6 * ((boost && t_now - t_boost_start >= warm_us * 1e-6) ? hold_burst_us : hold_first_us);
    t_boost_end = t_now + boost_us * 1e-6;
    t_arb_edge = t_now;
    boost = 1'b1;
    expired = 1'b0;
  end

  // BOOST EXTENSION
  // With extend_boost set, a boost that ends while COMP2 still reports V_OUT low is held as a
  // burst until COMP2's next rising edge or extend_us after the last toggle. The edge only clears
  // the burst, and the solver ends the boost, so a toggle at that edge keeps it running unbroken.
  // A boost may latch a burst only if it was started at or after the last burst's end.
  real t_burst_cleared;
  always @(posedge pfm_event)
    if (burst) begin
      burst = 1'b0;
      t_burst_cleared = $realtime * 1e-9;
    end

  // GUARD
  // The guard runs only while ring_fast is high and reads low while off. Its output follows the
  // comparison after guard_delay_us, and a change that reverses within that time is dropped.
  logic guard_above;
  int unsigned guard_generation;

  task automatic guard_decide(input int unsigned generation, input logic level);
    fork
      begin
        #(guard_delay_us * 1e3);
        if (generation == guard_generation && ring_fast === 1'b1) over = level;
      end
    join_none
  endtask

  always @(ring_fast or guard_above) begin
    guard_generation++;
    if (ring_fast !== 1'b1) over = 1'b0;
    else if ((guard_above === 1'b1) !== (over === 1'b1)) guard_decide(guard_generation, guard_above === 1'b1);
  end

  // MONITOR
  // Each g1 shares X with the empty C_L, and the integrator then moves the source by its share of
  // the error in X, so the source settles where C_L V_REF2 a cycle leaves. The slew path takes
  // over while X is more than 65 mV low, and sets the source to the present rate's need.
  task automatic monitor_cycle();
    real share, rate, integrator_cycles;
    share = cs_pf / (cs_pf + cl_pf);
    x_node = x_node * share;
    integrator_cycles = lcm_cycles - cs_pf / cl_pf;
    if (integrator_cycles < 2.0) integrator_cycles = 2.0;
    if (x_node < vref2 - 0.065 && t_last_cycle > 0.0) begin
      rate = 1.0 / (t_now - t_last_cycle);
      if (i_source < cl_pf * 1e-12 * vref2 * rate) i_source = cl_pf * 1e-12 * vref2 * rate;
    end else begin
      i_source = i_source * (1.0 + (vref2 - x_node) / vref2 / integrator_cycles);
    end
    if (i_source < 0.0) i_source = 0.0;
    i_adp = lcm_gain * i_source + lcm_floor_na * 1e-9;
    t_last_cycle = t_now;
  endtask

  // START
  // Both stages stand settled in their phases at V_OUT, and COMP1 reports out of range for
  // the first nanosecond, which resets the arbiter as at the end of a start-up.
  initial begin
    clk = 1'b0;
    clk_stage = 1'b0;
    t_stage_edge = -1.0;
    #0.001;
    vout = vout_start;
    v_unit_a = vout / 2.0;
    v_unit_b = (vin - vout) / 3.0;
    q_vin = 0.0;
    q_vout_load = 0.0;
    x_node = vref2;
    // Without a start value the source carries C_L V_REF2 a packet at the starting load.
    i_source = lcm_start_na >= 0.0 ? lcm_start_na * 1e-9
             : cl_pf * vref2 * iload / (2.0 * 25.0 / 6.0 * cfly_pf * (0.4 * vin - vout));
    i_adp = lcm_gain * i_source + lcm_floor_na * 1e-9;
    progress = 0.0;
    ring_phase = 0.0;
    clk_ring = 1'b0;
    comp2_bridge = 1'b0;
    comp2_out = 1'b0;
    expired = 1'b1;
    boost = 1'b0;
    burst = 1'b0;
    t_burst_cleared = -1.0;
    over = 1'b0;
    guard_above = 1'b0;
    guard_generation = 0;
    toggles = 0;
    t_toggle = -1.0;
    t_arb_edge = -1.0;
    t_last_cycle = -1.0;
    t_boost_end = -1.0;
    t_expire = -1.0;
    in_range = 1'b1;
    #0.5 in_range = 1'b0;
    #0.5 in_range = 1'b1;
    clk_seen = 1'b0;
    forever step();
  end

  // SOLVER
  // A fine step while the strings settle and a coarse one otherwise, cut short to land on the
  // next timer edge.
  task automatic step();
    real dt, dq_in, dq_out, overdrive, i_vout, i_vin, ring_rate, c_load;
    t_now = $realtime * 1e-9;
    dt = (t_now - t_toggle < 12.0 * rsw_ohm * cfly_pf * 1e-12 ? fine_ns : coarse_ns) * 1e-9;
    if (boost && t_boost_end - t_now > 1e-12 && t_boost_end - t_now < dt) dt = t_boost_end - t_now;
    if (burst && t_arb_edge + extend_us * 1e-6 - t_now > 1e-12 && t_arb_edge + extend_us * 1e-6 - t_now < dt)
      dt = t_arb_edge + extend_us * 1e-6 - t_now;
    if (!expired && t_expire - t_now > 1e-12 && t_expire - t_now < dt) dt = t_expire - t_now;
    // land 2 ps after a stage edge, once its update has taken place
    if (t_stage_edge + 2e-12 - t_now > 1e-12 && t_stage_edge + 2e-12 - t_now < dt) dt = t_stage_edge + 2e-12 - t_now;
    #(dt * 1e9);
    t_now = $realtime * 1e-9;

    // power stages
    dq_in = 0.0;
    dq_out = 0.0;
    settle(v_unit_a, clk_stage, dt, dq_in, dq_out);
    settle(v_unit_b, !clk_stage, dt, dq_in, dq_out);

    // monitor hold node
    x_node += i_source * dt / (cs_pf * 1e-12);

    // standing and monitor currents
    i_vout = iq_vout_na * 1e-9 + lcm_vout_ratio * i_adp + (boost ? qboost_pc * 1e-12 / (boost_us * 1e-6) : 0.0);
    i_vin = iq_vin_na * 1e-9 + ((ring_fast || !in_range) ? iring_fast_ua * 1e-6 : 0.0);
    c_load = cout_pf * 1e-12;
    vout = vout + (dq_out - (iload + i_vout) * dt) / c_load;
    q_vin += dq_in + i_vin * dt;
    q_vout_load += iload * dt;

    // stage toggle: gate and bottom-plate charge, monitor update
    if (clk_stage !== clk_seen) begin
      clk_seen = clk_stage;
      toggles++;
      q_vin += (cgate_pf + cbottom_pf) * 1e-12 * vin;
      if (clk_stage) monitor_cycle();
      t_toggle = t_now;
    end

    // boost_timer
    if (burst && t_now >= t_arb_edge + extend_us * 1e-6 - 1e-12) begin
      burst = 1'b0;
      t_burst_cleared = t_now;
    end
    if (boost && !burst && t_now >= t_boost_end - 1e-12) begin
      if (extend_boost > 0.5 && pfm_event === 1'b1 && t_burst_cleared < t_arb_edge + 1e-12
          && t_now < t_arb_edge + extend_us * 1e-6 - 1e-12)
        burst = 1'b1;
      else boost = 1'b0;
    end
    if (!expired && t_now >= t_expire - 1e-12) expired = 1'b1;

    // COMP2
    i_tail = comp2_floor_na * 1e-9 + i_adp + (boost ? iboost_ua * 1e-6 : 0.0);
    if (!comp2_out) begin
      overdrive = vref1 - 0.4 * vout - comp2_offset_mv * 1e-3;
      if (overdrive > 0.0) progress += dt * decide_rate(comp2_t0_ns, comp2_qa_fc, comp2_qb_fc_mv, overdrive, i_tail);
      else progress = 0.0;
      if (progress >= 1.0) begin
        comp2_out = 1'b1;
        progress = 0.0;
      end
    end else begin
      overdrive = 0.4 * vout - vref1 - comp2_hyst_mv * 1e-3;
      if (overdrive > 0.0)
        progress += dt * decide_rate(comp2_rel_t0_ns, comp2_rel_qa_fc, comp2_rel_qb_fc_mv, overdrive, i_tail);
      else progress = 0.0;
      if (progress >= 1.0) begin
        comp2_out = 1'b0;
        progress = 0.0;
      end
    end

    // guard comparison
    guard_above = vout > guard_trip_v;

    // COMP1
    if (vout > range_in_v) in_range = 1'b1;
    else if (vout < range_out_v) in_range = 1'b0;

    // ring
    ring_rate = (ring_fast || !in_range) ? ring_fast_mhz * 1e6 : ring_slow_khz * 1e3;
    ring_phase += 2.0 * ring_rate * dt;
    // The edge lands 1 ps after the step, so the arbiter sees every other change of the step first.
    // A slow edge draws its own charge from VIN, mostly crowbar current in the slow stages.
    if (ring_phase >= 1.0) begin
      ring_phase -= 1.0;
      clk_ring <= #0.001 !clk_ring;
      if (ring_fast == 1'b0 && in_range) q_vin += q_ring_slow_pc * 1e-12;
    end
  endtask

endmodule
