// Runs the real-number model through a schedule of VIN and load and writes a wave table.
`timescale 1ns / 1ps

module model_run;

  real vin, iload, vout;
  saiflux_model xdut (.vin(vin), .iload(iload), .vout(vout));

  // SCHEDULE
  // Each line holds a time in us, VIN in V and the load in uA, which take effect at that time.
  real at_us[$], vin_at[$], iload_at[$];
  string schedule, wave;
  real stop_us, sample_ns;
  integer handle, out, count;
  real t, v, i;

  initial begin
    if (!$value$plusargs("schedule=%s", schedule)) $fatal(1, "no +schedule");
    if (!$value$plusargs("wave=%s", wave)) $fatal(1, "no +wave");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "no +stop_us");
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 20.0;
    handle = $fopen(schedule, "r");
    if (handle == 0) $fatal(1, "cannot read %s", schedule);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%f %f %f\n", t, v, i);
      if (count == 3) begin
        at_us.push_back(t);
        vin_at.push_back(v);
        iload_at.push_back(i);
      end else if (count != -1 && !$feof(handle)) $fatal(1, "%s: a line is not three numbers", schedule);
    end
    $fclose(handle);
    if (at_us.size() == 0 || at_us[0] != 0.0) $fatal(1, "%s must start at time 0", schedule);
    vin = vin_at[0];
    iload = iload_at[0] * 1e-6;
    for (int k = 1; k < at_us.size(); k++) begin
      #((at_us[k] - at_us[k - 1]) * 1e3);
      vin = vin_at[k];
      iload = iload_at[k] * 1e-6;
    end
  end

  // WAVE TABLE
  // Currents are means over each sample, so the table's integrals hold every charge packet.
  real q_vin_last, q_load_last, dt;
  initial begin
    out = $fopen(wave, "w");
    if (out == 0) $fatal(1, "cannot write %s", wave);
    $fwrite(out, "time v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)\n");
    #(sample_ns);
    q_vin_last = xdut.q_vin;
    q_load_last = xdut.q_vout_load;
    while ($realtime < stop_us * 1e3) begin
      #(sample_ns);
      dt = sample_ns * 1e-9;
      $fwrite(out, "%.9e %.6e %.6e %.6e %.6e %.6e %.6e\n", $realtime * 1e-9, vout, vin,
              (xdut.q_vin - q_vin_last) / dt, (xdut.q_vout_load - q_load_last) / dt,
              xdut.comp2_out ? vout : 0.0, xdut.clk ? vin : 0.0);
      q_vin_last = xdut.q_vin;
      q_load_last = xdut.q_vout_load;
    end
    $fclose(out);
    $display("toggles = %0d", xdut.toggles);
    $finish;
  end

endmodule
