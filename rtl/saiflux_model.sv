// Real-number model of the Saiflux converter around the product's clock arbiter.
`timescale 1ns / 1ps

module saiflux_model (
    input  real vin,
    input  real iload,
    output real vout
);

  // ARBITER SIGNALS
  logic in_range;      // COMP1
  logic pfm_event;     // COMP2, high while V_OUT is low
  logic clk_ring;
  logic expired;       // boost_timer hold-off passed
  logic clk_sel, ring_fast, clk_arb;
  logic clk;           // stage clock after clock_select

  clock_arbiter arbiter (
      .in ({in_range, pfm_event, clk_ring, expired}),
      .out({clk_sel, ring_fast, clk_arb})
  );

  assign clk = in_range ? clk_arb : clk_ring;

  // PARAMETERS
  // Defaults are the tt fit of the model bench, and every value can be given as a plusarg.
  real cfly_pf, rsw_ohm, cout_pf, cbottom_pf, cgate_pf;
  real iq_vin_na, iq_vout_na, iring_fast_ua;
  real qboost_pc, iboost_ua, boost_us, hold_first_us, hold_burst_us, warm_us;
  real comp2_floor_na, comp2_t0_ns, comp2_qa_fc, comp2_qb_fc_mv;
  real comp2_rel_t0_ns, comp2_rel_qa_fc, comp2_rel_qb_fc_mv, comp2_hyst_mv;
  real lcm_gain, lcm_floor_na, lcm_vout_ratio, lcm_cycles, cl_pf;
  real vref1, vref2, range_in_v, range_out_v;
  real ring_fast_mhz, ring_slow_khz;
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
    comp2_floor_na     = arg("comp2_floor_na", 50.0);
    comp2_t0_ns        = arg("comp2_t0_ns", 60.0);
    comp2_qa_fc        = arg("comp2_qa_fc", 5.0);
    comp2_qb_fc_mv     = arg("comp2_qb_fc_mv", 20.0);
    comp2_rel_t0_ns    = arg("comp2_rel_t0_ns", 60.0);
    comp2_rel_qa_fc    = arg("comp2_rel_qa_fc", 5.0);
    comp2_rel_qb_fc_mv = arg("comp2_rel_qb_fc_mv", 20.0);
    comp2_hyst_mv      = arg("comp2_hyst_mv", 3.0);
    lcm_gain           = arg("lcm_gain", 1.0);
    lcm_floor_na       = arg("lcm_floor_na", 1.2);
    lcm_vout_ratio     = arg("lcm_vout_ratio", 2.25);
    lcm_cycles         = arg("lcm_cycles", 50.0);
    cl_pf              = arg("cl_pf", 2.5);
    vref1              = arg("vref1", 0.4);
    vref2              = arg("vref2", 0.3);
    range_in_v         = arg("range_in_v", 0.90);
    range_out_v        = arg("range_out_v", 0.88);
    ring_fast_mhz      = arg("ring_fast_mhz", 2.0);
    ring_slow_khz      = arg("ring_slow_khz", 8.0);
    vout_start         = arg("vout_start", 1.0);
    fine_ns            = arg("fine_ns", 5.0);
    coarse_ns          = arg("coarse_ns", 20.0);
  end

  // STATE
  real v_unit_a, v_unit_b;     // voltage of each flying unit, stage A and B
  real q_vin, q_vout_load;     // charge drawn from VIN, delivered to the load
  real i_adp, i_tail;
  real progress;               // COMP2 decision, 1 when it switches
  real ring_phase;
  real t_now, t_toggle, t_arb_edge, t_last_cycle, t_boost_end, t_expire;
  logic boost, clk_seen, clk_arb_seen;
  int unsigned toggles;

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

  // START
  // Both stages stand settled in their phases at V_OUT, and COMP1 reports out of range for
  // the first nanosecond, which resets the arbiter as at the end of a start-up.
  initial begin
    #0.001;
    vout = vout_start;
    v_unit_a = vout / 2.0;
    v_unit_b = (vin - vout) / 3.0;
    q_vin = 0.0;
    q_vout_load = 0.0;
    i_adp = lcm_floor_na * 1e-9;
    progress = 0.0;
    ring_phase = 0.0;
    clk_ring = 1'b0;
    pfm_event = 1'b0;
    expired = 1'b1;
    boost = 1'b0;
    toggles = 0;
    t_toggle = -1.0;
    t_arb_edge = -1.0;
    t_last_cycle = -1.0;
    t_boost_end = -1.0;
    t_expire = -1.0;
    in_range = 1'b1;
    #0.5 in_range = 1'b0;
    #0.5 in_range = 1'b1;
    clk_seen = clk;
    clk_arb_seen = clk_arb;
    forever step();
  end

  // SOLVER
  // A fine step while the strings settle and a coarse one otherwise, cut short to land on the
  // next timer edge.
  task automatic step();
    real dt, dq_in, dq_out, overdrive, i_vout, i_vin, ring_rate, c_load, packet;
    t_now = $realtime * 1e-9;
    dt = (t_now - t_toggle < 12.0 * rsw_ohm * cfly_pf * 1e-12 ? fine_ns : coarse_ns) * 1e-9;
    if (boost && t_boost_end - t_now > 1e-12 && t_boost_end - t_now < dt) dt = t_boost_end - t_now;
    if (!expired && t_expire - t_now > 1e-12 && t_expire - t_now < dt) dt = t_expire - t_now;
    #(dt * 1e9);
    t_now = $realtime * 1e-9;

    // power stages
    dq_in = 0.0;
    dq_out = 0.0;
    settle(v_unit_a, clk, dt, dq_in, dq_out);
    settle(v_unit_b, !clk, dt, dq_in, dq_out);

    // standing and monitor currents
    i_vout = iq_vout_na * 1e-9 + lcm_vout_ratio * i_adp + (boost ? qboost_pc * 1e-12 / (boost_us * 1e-6) : 0.0);
    i_vin = iq_vin_na * 1e-9 + ((ring_fast || !in_range) ? iring_fast_ua * 1e-6 : 0.0);
    c_load = cout_pf * 1e-12;
    vout = vout + (dq_out - (iload + i_vout) * dt) / c_load;
    q_vin += dq_in + i_vin * dt;
    q_vout_load += iload * dt;

    // stage toggle: gate and bottom-plate charge, monitor update
    if (clk !== clk_seen) begin
      clk_seen = clk;
      toggles++;
      q_vin += (cgate_pf + cbottom_pf) * 1e-12 * vin;
      if (t_toggle > 0.0) begin
        packet = lcm_gain * cl_pf * 1e-12 * vref2 / 2.0 / (t_now - t_toggle);
        // The monitor's slew path takes over while X is far below V_REF2, so a rising clock
        // rate is followed within a few cycles and a falling one at the integrator's own rate.
        if (packet > 1.3 * i_adp) i_adp += (packet - i_adp) / 4.0;
        else i_adp += (packet - i_adp) / (2.0 * lcm_cycles);
      end
      if (i_adp < lcm_floor_na * 1e-9) i_adp = lcm_floor_na * 1e-9;
      t_toggle = t_now;
    end

    // boost_timer, restarted by every clk_arb edge
    if (clk_arb !== clk_arb_seen) begin
      clk_arb_seen = clk_arb;
      t_expire = t_now + 1e-6 * ((boost && t_now - t_arb_edge >= warm_us * 1e-6) ? hold_burst_us : hold_first_us);
      t_boost_end = t_now + boost_us * 1e-6;
      t_arb_edge = t_now;
      boost = 1'b1;
      expired = 1'b0;
    end
    if (boost && t_now >= t_boost_end - 1e-12) boost = 1'b0;
    if (!expired && t_now >= t_expire - 1e-12) expired = 1'b1;

    // COMP2
    i_tail = comp2_floor_na * 1e-9 + i_adp + (boost ? iboost_ua * 1e-6 : 0.0);
    if (!pfm_event) begin
      overdrive = vref1 - 0.4 * vout;
      if (overdrive > 0.0) progress += dt * decide_rate(comp2_t0_ns, comp2_qa_fc, comp2_qb_fc_mv, overdrive, i_tail);
      else progress = 0.0;
      if (progress >= 1.0) begin
        pfm_event = 1'b1;
        progress = 0.0;
      end
    end else begin
      overdrive = 0.4 * vout - vref1 - comp2_hyst_mv * 1e-3;
      if (overdrive > 0.0)
        progress += dt * decide_rate(comp2_rel_t0_ns, comp2_rel_qa_fc, comp2_rel_qb_fc_mv, overdrive, i_tail);
      else progress = 0.0;
      if (progress >= 1.0) begin
        pfm_event = 1'b0;
        progress = 0.0;
      end
    end

    // COMP1
    if (vout > range_in_v) in_range = 1'b1;
    else if (vout < range_out_v) in_range = 1'b0;

    // ring
    ring_rate = (ring_fast || !in_range) ? ring_fast_mhz * 1e6 : ring_slow_khz * 1e3;
    ring_phase += 2.0 * ring_rate * dt;
    if (ring_phase >= 1.0) begin
      ring_phase -= 1.0;
      clk_ring = !clk_ring;
    end
  endtask

endmodule
