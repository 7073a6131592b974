// Self-checking testbench of the BUDVIB real-number model.

module budvib_tb;
  import budvib_pkg::*;

  localparam real PEAK_TOLERANCE = 0.02;
  localparam real CHARGE_TOLERANCE = 0.03;
  localparam real ENERGY_TOLERANCE = 0.003;
  localparam real EFFICIENCY_TOLERANCE = 0.3;   // points
  localparam int LOSS_STEPS = 400;
  localparam real TIME_ACCURACY = 1e-9;
  localparam real STEP_DROOP = 10e-3;      // below the setpoint after the load step
  localparam real STEP_RISE = 100e-3;      // above the setpoint after the load step
  localparam int RING_STEPS = 2000;
  localparam real REGULATION_BAND = 0.06;  // of the setpoint, for the largest load
  localparam real LOAD_RESOLUTION = 0.01;
  localparam real LOAD_VIN = 2.7;
  localparam real LOAD_GAIN = 2.5;         // expected of zcd mode over the fixed mode at LOAD_VIN

  int failures = 0;

  function automatic void check(string name, real value, real low, real high);
    if (value >= low && value <= high) begin
      $display("ok   %s = %g (%g to %g)", name, value, low, high);
    end else begin
      $display("FAIL %s = %g, outside %g to %g", name, value, low, high);
      failures++;
    end
  endfunction

  function automatic budvib_model simulate(string name, budvib_parameters p, bit measured);
    budvib_model model = new(p);
    string error = model.invalid();

    if (error == "") begin
      model.run();
      if (measured) error = model.measure();
    end
    if (error != "") begin
      $display("FAIL %s: %s", name, error);
      failures++;
      return null;
    end
    return model;
  endfunction

  // Peak current, charge a pulse and pulse rate against the textbook DCM figures. The charge
  // takes the LX edge and rpar off the peak as the model does, so what is left is the series
  // resistance and the curvature of the diode drop, both under 2% of the charge.
  function automatic void check_pulses(string name, budvib_parameters p, budvib_figures f);
    real peak = p.ipk + (p.tsense + p.tgate) * (p.vin - (p.rin + p.dcr + p.ron) * p.ipk) / p.l;
    real lx_peak = f.vout_mean_v + f.vd_mean_v;
    real demag = lx_peak - p.vin;
    real peak_squared = f.ipk_mean_a ** 2 - p.clx * (lx_peak ** 2 - 2.0 * p.vin * lx_peak) / p.l;
    real charge = p.l * peak_squared / (2.0 * demag) - p.l * $sqrt(peak_squared) / p.rpar;
    real rate = f.load_mean_a / charge;

    check({name, " peak_a"}, f.ipk_mean_a, (1 - PEAK_TOLERANCE) * peak, (1 + PEAK_TOLERANCE) * peak);
    check({name, " charge_c"}, f.charge_mean_c, (1 - CHARGE_TOLERANCE) * charge,
          (1 + CHARGE_TOLERANCE) * charge);
    check({name, " pulse_hz"}, f.pulse_hz, (1 - CHARGE_TOLERANCE) * rate, (1 + CHARGE_TOLERANCE) * rate);
  endfunction

  // ENERGY BALANCE
  // The window's input energy rebuilt from the parameters: the load and the output capacitor,
  // and every loss over the window's pulses and duration. The model's own integrals are not
  // used, only its pulse count, mean output, peak, window and the capacitor voltage at either
  // end of it. The diode law is written out again here for the same reason.
  function automatic real diode_drop(budvib_parameters p, real current);
    real thermal = BOLTZMANN * (p.temp + 273.15) / CHARGE;
    return p.d_n * thermal * $ln(1.0 + current / p.d_is) + p.d_rs * current;
  endfunction

  function automatic real reverse_leak(budvib_parameters p, real reverse);
    real thermal = BOLTZMANN * (p.temp + 273.15) / CHARGE;
    real shunt = p.d_ileak > p.d_is ? (p.d_ileak - p.d_is) / p.vset : 0.0;
    return p.d_is * (1.0 - $exp(-reverse / (p.d_n * thermal))) + shunt * reverse;
  endfunction

  // Loss of a rise between two currents, integrated over current, since dt = L di / v_L.
  function automatic real rise_loss(budvib_parameters p, real low, real high);
    real on_series = p.rin + p.dcr + p.ron;
    real rise = 0.0;
    real i, v_l;

    for (int k = 0; k < LOSS_STEPS; k++) begin
      i = low + (k + 0.5) * (high - low) / LOSS_STEPS;
      v_l = p.vin - on_series * i;
      rise += (on_series * i ** 2 + v_l ** 2 / p.rpar) * p.l / v_l * (high - low) / LOSS_STEPS;
    end
    return rise;
  endfunction

  // Loss of the rise from zero to peak and of the fall from the current left after the LX edge, each
  // integrated over current.
  function automatic real pulse_loss(budvib_parameters p, real peak, real vout);
    real off_series = p.rin + p.dcr + p.esr;
    real lx_peak = vout + diode_drop(p, peak);
    real left = $sqrt(max2(peak ** 2 - p.clx * (lx_peak ** 2 - 2.0 * p.vin * lx_peak) / p.l, 0.0));
    real lx = 0.5 * p.clx * ((lx_peak - p.vin) ** 2 + p.vin ** 2);
    real fall = 0.0;
    real i, v_l;

    for (int k = 0; k < LOSS_STEPS; k++) begin
      i = (k + 0.5) * left / LOSS_STEPS;
      v_l = vout + diode_drop(p, i) + off_series * i - p.vin;
      fall += (i * diode_drop(p, i) + off_series * i ** 2 + v_l ** 2 / p.rpar) * p.l / v_l * left / LOSS_STEPS;
    end
    return rise_loss(p, 0.0, peak) + lx + fall;
  endfunction

  // LX RING
  // LX and the inductor current elapsed after the end of demagnetisation, stepped as a lossless LC
  // about the cell from lx_peak. The switch's body diode keeps LX from going below ground.
  function automatic void lx_ring(budvib_parameters p, real lx_peak, real elapsed, output real v, output real i);
    real dt = elapsed / RING_STEPS;

    v = lx_peak;
    i = 0.0;
    for (int k = 0; k < RING_STEPS; k++) begin
      i += (p.vin - v) / p.l * dt;
      v = max2(v + i / p.clx * dt, 0.0);
    end
  endfunction

  // A pulse that starts on the ring leaves 0.5*clx*v^2 on LX for the switch in place of the fixed
  // mode's LX loss, and its rise starts from the ring's current.
  function automatic real ring_loss(budvib_parameters p, real peak, real vout);
    real lx_peak = vout + diode_drop(p, peak);
    real lx = 0.5 * p.clx * ((lx_peak - p.vin) ** 2 + p.vin ** 2);
    real v, i;

    lx_ring(p, lx_peak, p.tzcd, v, i);
    return 0.5 * p.clx * v ** 2 - lx + rise_loss(p, i, 0.0);
  endfunction

  function automatic void check_energy(string name, budvib_parameters p, budvib_model model, real iload);
    budvib_figures f = model.f;
    real vout = f.vout_mean_v;
    real window = f.window_s;
    real reverse = vout - p.vin;
    real energy_out = iload * vout * window + 0.5 * p.cout * (model.vcap_close ** 2 - model.vcap_open ** 2);
    real pulses = f.pulses * (pulse_loss(p, f.ipk_mean_a, vout) + p.vin * p.qpulse)
                  + (model.ring_pulses > 0 ? model.ring_pulses * ring_loss(p, f.ipk_mean_a, vout) : 0.0);
    real steady = (vout ** 2 / p.rdiv + reverse_leak(p, reverse) * reverse + p.vin * p.iq + p.p_aux) * window;
    real energy_in = energy_out + pulses + steady;
    real efficiency = 100.0 * energy_out / energy_in;

    check({name, " energy_in_j"}, f.energy_in_j, (1 - ENERGY_TOLERANCE) * energy_in,
          (1 + ENERGY_TOLERANCE) * energy_in);
    check({name, " eff_pct"}, f.eff_pct, efficiency - EFFICIENCY_TOLERANCE, efficiency + EFFICIENCY_TOLERANCE);
  endfunction

  function automatic void check_regulation(string name, real setpoint, budvib_figures f);
    check({name, " vout_mean_v"}, f.vout_mean_v, setpoint - 1e-3 * f.ripple_mv, setpoint + 1e-3 * f.ripple_mv);
    check({name, " ripple_mv"}, f.ripple_mv, 1.0, 1e3 * STEP_RISE);
  endfunction

  // ZERO-CURRENT DETECTOR
  // Each pulse that follows within a burst must start tzcd after the diode stopped, never while it
  // conducts, and with no more inductor current than a lossless LX ring from the output can carry.
  function automatic void check_detector(string name, budvib_parameters p, budvib_model model, int least);
    real ring_current = (p.ratio * p.vref + STEP_RISE + diode_drop(p, 2.0 * p.ipk) - p.vin) * $sqrt(p.clx / p.l);

    check({name, " off_times"}, model.off_times, least, 1e9);
    check({name, " demag_to_on_min_s"}, model.demag_to_on_min, p.tzcd - TIME_ACCURACY, p.tzcd + TIME_ACCURACY);
    check({name, " demag_to_on_max_s"}, model.demag_to_on_max, p.tzcd - TIME_ACCURACY, p.tzcd + TIME_ACCURACY);
    check({name, " conducting_starts"}, model.conducting_starts, 0, 0);
    check({name, " start_current_min_a"}, model.start_current_min, -ring_current, ring_current);
    check({name, " start_current_max_a"}, model.start_current_max, -ring_current, ring_current);
  endfunction

  // Demagnetising time of the current left after the LX edge at the mean drop.
  function automatic void check_demag(string name, budvib_parameters p, budvib_figures f);
    real lx_peak = f.vout_mean_v + f.vd_mean_v;
    real left = $sqrt(f.ipk_mean_a ** 2 - p.clx * (lx_peak ** 2 - 2.0 * p.vin * lx_peak) / p.l);
    real demag = p.l * left / (lx_peak - p.vin);

    check({name, " demag_mean_s"}, f.demag_mean_s, (1 - CHARGE_TOLERANCE) * demag, (1 + CHARGE_TOLERANCE) * demag);
  endfunction

  // LARGEST LOAD
  // A load regulates when the mean output of a run lies within REGULATION_BAND of the setpoint once
  // it has settled. The run starts at the setpoint, and the output settles toward the level where
  // the pulses carry the load within a few cout*setpoint/iload.
  function automatic bit regulates(budvib_parameters p, real iload, real setpoint);
    budvib_model model;
    real settling = p.cout * setpoint / iload;

    p.iload = iload;
    p.iload_step = 0.0;
    p.t_step = 0.0;
    p.vout_start = setpoint;
    p.t_settle = 4.0 * settling;
    p.t_window = settling;
    p.periods = 1;
    p.t_stop = 7.0 * settling;
    model = simulate($sformatf("largest load at %g A", iload), p, 1);
    return model != null && model.f.vout_mean_v >= (1 - REGULATION_BAND) * setpoint
           && model.f.vout_mean_v <= (1 + REGULATION_BAND) * setpoint;
  endfunction

  // Textbook largest load, the pulse energy over the output and the shortest period, with the
  // demagnetising time in zcd mode.
  function automatic real load_estimate(budvib_parameters p, real setpoint);
    real peak = p.ipk + (p.tsense + p.tgate) * p.vin / p.l;
    real demag_voltage = setpoint + 0.4 - p.vin;
    real on_time = p.l * peak / p.vin;
    real off_time = p.zcd == 1.0 ? p.l * peak / demag_voltage + p.tzcd : p.toff;

    return p.l * peak ** 2 / (2.0 * demag_voltage * (on_time + off_time));
  endfunction

  // Bisection from a bracket around the estimate, widened until its ends regulate and fail.
  function automatic real largest_load(budvib_parameters p, real setpoint);
    real estimate = load_estimate(p, setpoint);
    real low = 0.7 * estimate, high = 1.5 * estimate, middle;
    bit low_found = 0, high_found = 0;

    for (int k = 0; k < 4 && !low_found; k++) begin
      low_found = regulates(p, low, setpoint);
      if (!low_found) low *= 0.5;
    end
    for (int k = 0; k < 4 && !high_found; k++) begin
      high_found = !regulates(p, high, setpoint);
      if (!high_found) high *= 2.0;
    end
    if (!low_found || !high_found) begin
      if (!low_found) $display("FAIL largest load: no load down to %g A regulates", 2.0 * low);
      else $display("FAIL largest load: every load up to %g A regulates", 0.5 * high);
      failures++;
      return 0.0;
    end

    while (high - low > LOAD_RESOLUTION * low) begin
      middle = 0.5 * (low + high);
      if (regulates(p, middle, setpoint)) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  initial begin
    budvib_parameters typical, p;
    budvib_model model;
    string error, name;
    real setpoint, pulse_rise, burst_rise, period_light, period_heavy;
    real demag, fixed_estimate, zcd_estimate, fixed_load, zcd_load, gain;
    bit zcd;

    error = read_parameters(typical);
    if (error != "") $fatal(1, "error: missing or garbled parameters:%s", error);
    setpoint = typical.ratio * typical.vref;
    zcd = typical.zcd == 1.0;

    // Rough burst period, only to place the load step and the windows.
    pulse_rise = typical.l * typical.ipk ** 2 / (2.0 * (setpoint + 0.4 - typical.vin)) / typical.cout;
    burst_rise = typical.ratio * typical.vhyst + pulse_rise;
    period_light = typical.cout * burst_rise / (10e-6 + setpoint / typical.rdiv);
    period_heavy = typical.cout * burst_rise / (100e-6 + setpoint / typical.rdiv);

    // REGULATION
    model = simulate("regulation", typical, 1);
    if (model != null) begin
      model.print();
      check_pulses("regulation", typical, model.f);
      check_regulation("regulation", setpoint, model.f);
      check_energy("regulation", typical, model, typical.iload);
      if (zcd) begin
        check_demag("regulation", typical, model.f);
        check_detector("regulation", typical, model, 1);
      end
    end

    // LOAD STEP 10 UA TO 100 UA
    p = typical;
    p.iload = 10e-6;
    p.iload_step = 100e-6;
    p.vout_start = setpoint + 0.5 * burst_rise;
    p.t_step = 1.5 * period_light;
    p.t_settle = p.t_step + 2.0 * period_heavy;
    p.periods = 4;
    p.t_stop = p.t_settle + 12.0 * period_heavy;
    model = simulate("load step", p, 1);
    if (model != null) begin
      check("load step vout_step_min_v", model.f.vout_step_min_v, setpoint - STEP_DROOP, setpoint + 1.0);
      check("load step vout_step_max_v", model.f.vout_step_max_v, setpoint, setpoint + STEP_RISE);
      check("load step load_mean_a", model.f.load_mean_a, p.iload_step,
            p.iload_step + 2.0 * (setpoint / p.rdiv + reverse_leak(p, setpoint)));
      check_pulses("load step", p, model.f);
      check_regulation("load step", setpoint, model.f);
      check_energy("load step", p, model, p.iload_step);
    end

    // ENERGY BALANCE AT 10 UA
    // The IP's own supply weighs most at light load. The second run takes the diode at 85 C
    // with a saturation current of twice the load, about what the board diode has there.
    for (int hot = 0; hot < 2; hot++) begin
      name = hot == 1 ? "light load hot" : "light load";
      p = typical;
      p.iload = 10e-6;
      if (hot == 1) begin
        p.temp = 85.0;
        p.d_is = 2.0 * p.iload;
        p.d_ileak = 1.2 * p.d_is;
      end
      p.vout_start = setpoint + 0.5 * burst_rise;
      p.t_settle = 1.5 * period_light;
      p.periods = 4;
      p.t_stop = p.t_settle + 15.0 * period_light;
      model = simulate(name, p, 1);
      if (model != null) begin
        check_regulation(name, setpoint, model.f);
        check_energy(name, p, model, p.iload);
      end
    end

    // OFF-TIME
    // From half the setpoint every pulse is requested, so the gate stays low for the off-time only.
    if (!zcd) begin
      p = typical;
      p.vout_start = 0.5 * setpoint;
      p.t_settle = 0.0;
      p.t_stop = 20.0 * (p.toff + p.tonmax);
      model = simulate("off-time", p, 0);
      if (model != null) begin
        check("off-time pulses", model.pulses_run, 5, 1e9);
        check("off-time gate_low_min_s", model.gate_low_min, p.toff - TIME_ACCURACY, p.toff + TIME_ACCURACY);
      end
    end

    // ZCD OFF-TIME
    // From 90% of the setpoint every pulse is requested and demagnetises in well under toff. A
    // blanking longer than the demagnetising time ends every off-time at the blanking, and a toff
    // shorter than it at toff, with the diode still conducting.
    if (zcd) begin
      p = typical;
      p.vout_start = 0.9 * setpoint;
      p.t_settle = 0.0;
      p.t_stop = 20.0 * (p.toff + p.tonmax);
      model = simulate("zcd off-time", p, 0);
      if (model != null) begin
        check("zcd off-time pulses", model.pulses_run, 5, 1e9);
        check_detector("zcd off-time", p, model, 4);
        check("zcd off-time gate_low_min_s", model.gate_low_min, p.tblank, p.toff);
      end

      demag = p.l * p.ipk / (0.9 * setpoint - p.vin);
      p.tblank = 0.5 * (demag + p.tzcd + p.toff);
      model = simulate("zcd blanking", p, 0);
      if (model != null) begin
        check("zcd blanking off_times", model.off_times, 4, 1e9);
        check("zcd blanking off_time_min_s", model.off_time_min, p.tblank - TIME_ACCURACY, p.tblank + TIME_ACCURACY);
        check("zcd blanking off_time_max_s", model.off_time_max, p.tblank - TIME_ACCURACY, p.tblank + TIME_ACCURACY);
      end

      p = typical;
      p.vout_start = 0.9 * setpoint;
      p.t_settle = 0.0;
      p.toff = 0.25 * demag;
      p.tblank = 0.5 * p.toff;
      p.t_stop = 20.0 * (typical.toff + p.tonmax);
      model = simulate("zcd monoflop", p, 0);
      if (model != null) begin
        check("zcd monoflop off_times", model.off_times, 4, 1e9);
        check("zcd monoflop off_time_min_s", model.off_time_min, p.toff - TIME_ACCURACY, p.toff + TIME_ACCURACY);
        check("zcd monoflop off_time_max_s", model.off_time_max, p.toff - TIME_ACCURACY, p.toff + TIME_ACCURACY);
        check("zcd monoflop conducting_starts", model.conducting_starts, model.off_times, model.off_times);
      end
    end

    // ON-TIME LIMIT
    // A peak a hundred times the setting is never reached, so the limit ends the first pulse.
    p = typical;
    p.ipk = 100.0 * typical.ipk;
    p.vout_start = 0.99 * setpoint;
    p.t_settle = 0.0;
    p.t_stop = 2.0 * (p.toff + p.tonmax);
    model = simulate("on-time limit", p, 0);
    if (model != null) begin
      check("on-time limit pulses", model.pulses_run, 1, 1e9);
      check("on-time limit ton_max_s", model.ton_max, p.tonmax - TIME_ACCURACY, p.tonmax + TIME_ACCURACY);
    end

    // LARGEST LOAD AT 2.7 V
    // The fixed off-time sets the shortest period in the fixed mode and the inductor does in zcd
    // mode. Each largest load and their ratio are checked against the textbook figures, and a
    // ratio under LOAD_GAIN is printed as a note.
    if (zcd) begin
      p = typical;
      p.vin = LOAD_VIN;
      p.zcd = 0.0;
      fixed_estimate = load_estimate(p, setpoint);
      fixed_load = largest_load(p, setpoint);
      check("largest load fixed_a", fixed_load, 0.8 * fixed_estimate, 1.25 * fixed_estimate);
      p.zcd = 1.0;
      zcd_estimate = load_estimate(p, setpoint);
      zcd_load = largest_load(p, setpoint);
      check("largest load zcd_a", zcd_load, 0.8 * zcd_estimate, 1.25 * zcd_estimate);
      gain = zcd_load / fixed_load;
      check("largest load gain", gain, 0.8 * zcd_estimate / fixed_estimate, 1.25 * zcd_estimate / fixed_estimate);
      if (gain < LOAD_GAIN) $display("note largest load gain = %g, under the %g expected", gain, LOAD_GAIN);

      // HEAVY LOAD
      // Half the largest load gives long bursts, so most pulses start on the LX ring. The second run
      // takes ten times the LX capacitance, so the ring weighs a few percent of each pulse's energy.
      for (int scaled = 0; scaled < 2; scaled++) begin
        name = scaled == 1 ? "heavy load large clx" : "heavy load";
        p.clx = scaled == 1 ? 10.0 * typical.clx : typical.clx;
        p.iload = 0.5 * zcd_load;
        p.vout_start = setpoint + 0.5 * burst_rise;
        p.t_settle = 100.0 * p.cout * burst_rise / p.iload;
        p.periods = 4;
        p.t_stop = p.t_settle + 200.0 * p.cout * burst_rise / p.iload;
        model = simulate(name, p, 1);
        if (model != null) begin
          check_pulses(name, p, model.f);
          check_regulation(name, setpoint, model.f);
          check_energy(name, p, model, p.iload);
          check_demag(name, p, model.f);
          check_detector(name, p, model, 10);
          check({name, " ring_pulses"}, model.ring_pulses, 0.5 * model.f.pulses, model.f.pulses);
        end
      end
    end

    if (failures > 0) $fatal(1, "FAIL: %0d checks failed", failures);
    $display("PASS");
    $finish;
  end
endmodule
