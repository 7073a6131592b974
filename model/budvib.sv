// Real-number model of the BUDVIB boost converter on its board.

package budvib_pkg;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real STEP_FINE = 1e-9;      // switch on or inductor demagnetising
  localparam real STEP_IDLE = 10e-6;
  localparam real OVERSHOOT = 1e-12;     // a step that lands on a crossing ends just past it
  localparam real TIME_TOLERANCE = 1e-15;

  typedef struct {
    real vin, rin, l, dcr, rpar, cout, esr;
    real iload, iload_step, t_step;
    real vset, vref, ratio, vhyst, rdiv;
    real ron, ipk, tsense, tgate, toff, tonmax;
    real iq, qpulse, p_aux, clx;
    real d_is, d_n, d_rs, d_ileak, temp;
    real vout_start, t_settle, periods, t_stop;
    real zcd, tzcd, tblank;   // zero-current detector mode
    real t_window;            // window by time, not by bursts, when positive
  } budvib_parameters;

  typedef struct {
    real eff_pct, vout_mean_v, ripple_mv, pulse_hz, ipk_mean_a, ton_mean_s, pulses;
    real energy_in_j, energy_out_j, window_s;
    real vd_mean_v, charge_mean_c, load_mean_a;
    real vout_step_min_v, vout_step_max_v;
    real demag_mean_s;
  } budvib_figures;

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // PLUSARGS
  function automatic real plusarg(string name, inout string bad);
    string text, rest;
    real value;

    if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f", value) != 1
        || $sscanf(text, "%f%s", value, rest) == 2 || !finite(value)) begin
      bad = {bad, " ", name};
      return 0.0;
    end
    return value;
  endfunction

  function automatic real optional(string name, real fallback, inout string bad);
    string text;

    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    return plusarg(name, bad);
  endfunction

  // Returns the names of missing or garbled parameters, empty when all were read.
  function automatic string read_parameters(output budvib_parameters p);
    string bad = "";

    p.vin = plusarg("vin", bad);
    p.rin = plusarg("rin", bad);
    p.l = plusarg("l", bad);
    p.dcr = plusarg("dcr", bad);
    p.rpar = plusarg("rpar", bad);
    p.cout = plusarg("cout", bad);
    p.esr = plusarg("esr", bad);
    p.iload = plusarg("iload", bad);
    p.iload_step = plusarg("iload_step", bad);
    p.t_step = plusarg("t_step", bad);
    p.vset = plusarg("vset", bad);
    p.vref = plusarg("vref", bad);
    p.ratio = plusarg("ratio", bad);
    p.vhyst = plusarg("vhyst", bad);
    p.rdiv = plusarg("rdiv", bad);
    p.ron = plusarg("ron", bad);
    p.ipk = plusarg("ipk", bad);
    p.tsense = plusarg("tsense", bad);
    p.tgate = plusarg("tgate", bad);
    p.toff = plusarg("toff", bad);
    p.tonmax = plusarg("tonmax", bad);
    p.iq = plusarg("iq", bad);
    p.qpulse = plusarg("qpulse", bad);
    p.p_aux = plusarg("p_aux", bad);
    p.clx = plusarg("clx", bad);
    p.d_is = plusarg("d_is", bad);
    p.d_n = plusarg("d_n", bad);
    p.d_rs = plusarg("d_rs", bad);
    p.d_ileak = plusarg("d_ileak", bad);
    p.temp = plusarg("temp", bad);
    p.vout_start = plusarg("vout_start", bad);
    p.t_settle = plusarg("t_settle", bad);
    p.periods = plusarg("periods", bad);
    p.t_stop = plusarg("t_stop", bad);
    p.zcd = optional("zcd", 0.0, bad);
    if (p.zcd != 0.0) begin
      p.tzcd = plusarg("tzcd", bad);
      p.tblank = plusarg("tblank", bad);
    end
    p.t_window = optional("t_window", 0.0, bad);
    return bad;
  endfunction

  function automatic real min2(real a, real b);
    return a < b ? a : b;
  endfunction

  function automatic real max2(real a, real b);
    return a > b ? a : b;
  endfunction

  // Time to cover distance at rate, just past the crossing, or forever when it moves away.
  function automatic real time_to(real distance, real rate);
    if (rate <= 0.0) return 1.0;
    return max2(distance, 0.0) / rate + OVERSHOOT;
  endfunction

  class budvib_model;

    budvib_parameters p;
    budvib_figures f;
    real thermal_voltage;
    int periods;

    // STATE
    real t, i_l, v_cap, iload_now;
    bit switch_on, conducting, request, tripped, idled, stepped;
    real t_rise, t_fall, t_trip, off_end, t_demag;

    // NODES
    real v_l;          // across L and rpar
    real i_branch;     // through dcr
    real i_diode, v_drop, v_lx, v_out, i_cap, i_cell, load;

    // RUN RECORD
    int pulses_run;
    real ton_max, gate_low_min;
    int off_times, conducting_starts;     // pulses that end an off-time within a burst
    real off_time_min, off_time_max, demag_to_on_min, demag_to_on_max;
    real start_current_min, start_current_max;

    // MEASURING WINDOW
    typedef enum {WAITING, OPEN, CLOSED} window_state;
    window_state window;
    int bursts, window_pulses, measured_pulses, ring_pulses;
    real t_open, t_close, vcap_open, vcap_close;
    real cell_charge, load_energy, load_charge, vout_integral, vout_min, vout_max;
    real peak_sum, ton_sum, charge_sum, drop_sum, demag_sum;
    real step_min, step_max;

    // PULSE UNDER WAY
    bit pulse_counted;
    real pulse_peak, pulse_charge, pulse_drop_integral, pulse_demag_time;
    real lx_charge;    // taken from the cell at turn-off, returned by the ring
    bit ring_counted;  // the ring's return was counted at the end of demagnetisation

    function new(budvib_parameters p);
      this.p = p;
      thermal_voltage = BOLTZMANN * (p.temp + 273.15) / CHARGE;
      periods = int'(p.periods);
    endfunction

    // Returns what makes the parameter set unusable, empty when it is usable.
    function string invalid();
      if (!(p.l > 0 && p.cout > 0 && p.rpar > 0 && p.rdiv > 0 && p.ratio > 0 && p.vset > 0
            && p.d_is > 0 && p.d_n > 0 && p.vin > 0 && p.ipk > 0 && p.tonmax > 0 && p.toff > 0))
        return "l, cout, rpar, rdiv, ratio, vset, d_is, d_n, vin, ipk, tonmax and toff must be positive";
      if (p.rin < 0 || p.dcr < 0 || p.esr < 0 || p.ron < 0 || p.tsense < 0 || p.tgate < 0 || p.iq < 0
          || p.qpulse < 0 || p.p_aux < 0 || p.clx < 0 || p.d_rs < 0 || p.d_ileak < 0 || p.iload < 0
          || p.iload_step < 0 || p.t_step < 0 || p.t_settle < 0 || p.vhyst < 0 || p.t_window < 0)
        return "a resistance, current, charge, power, capacitance or time is negative";
      if (p.periods < 1 || real'(periods) != p.periods)
        return $sformatf("periods = %g is not a whole number of at least 1", p.periods);
      if (p.t_stop <= p.t_settle || p.temp <= -273.15)
        return "t_stop must lie after t_settle, and temp above absolute zero";
      if (p.zcd != 0.0 && p.zcd != 1.0)
        return $sformatf("zcd = %g is neither 0 nor 1", p.zcd);
      if (p.zcd == 1.0 && !(p.tzcd >= 0 && p.tblank >= 0 && p.tblank < p.toff))
        return "tzcd and tblank must not be negative, and tblank must lie under toff";
      return "";
    endfunction

    // DIODE
    function real forward_drop(real current);
      return p.d_n * thermal_voltage * $ln(1.0 + current / p.d_is) + p.d_rs * current;
    endfunction

    // Reverse current at a reverse voltage: the saturation current, and the rest of what was
    // measured at vset (the shunt of the diode model) as a resistance. The saturation current
    // is 21 uA at 85 C, so a current linear in voltage read half of it with LX at VIN.
    function real reverse_current(real reverse);
      real shunt = max2(p.d_ileak - p.d_is, 0.0) / p.vset;

      if (reverse <= 0.0) return 0.0;
      return p.d_is * (1.0 - $exp(-reverse / (p.d_n * thermal_voltage))) + shunt * reverse;
    endfunction

    // Cell terminal with only the IP's own current drawn, which is LX while idle.
    function real cell_voltage();
      return p.vin - p.rin * p.iq;
    endfunction

    // Voltage across L and rpar with no diode current, while the switch is off.
    function real open_voltage(real cap, real out_load);
      return cell_voltage() - cap + p.esr * out_load;
    endfunction

    // Newton steps on the current through dcr, which is the inductor current plus the rpar
    // current. The diode drop for a current is explicit, so no inner solve is needed.
    function real diode_current(real current, real cap, real out_load);
      real open = open_voltage(cap, out_load);
      real series = p.rin + p.dcr + p.esr;
      real i = current;
      real residual, slope;

      if (current + open / p.rpar <= 0.0) return 0.0;
      for (int k = 0; k < 20; k++) begin
        residual = i - current - (open - series * i - forward_drop(i)) / p.rpar;
        slope = 1.0 + (series + p.d_rs + p.d_n * thermal_voltage / (i + p.d_is)) / p.rpar;
        i = max2(i - residual / slope, 0.5 * i);
        if (residual < 1e-12 && residual > -1e-12) break;
      end
      return i;
    endfunction

    // NODE SOLUTION
    function void solve_nodes(real current, real cap);
      real leak;
      real series = p.rin + p.dcr + p.ron;

      if (switch_on) begin
        v_l = (cell_voltage() - series * current) / (1.0 + series / p.rpar);
        i_branch = current + v_l / p.rpar;
        v_lx = p.ron * i_branch;
        leak = reverse_current(cap - v_lx);
        i_diode = 0.0;
        v_drop = 0.0;
        load = iload_now + cap / p.rdiv + leak;
        i_cell = i_branch + p.iq;
      end else if (conducting) begin
        load = iload_now + cap / p.rdiv;
        i_diode = diode_current(current, cap, load);
        v_drop = forward_drop(i_diode);
        i_branch = i_diode;
        v_l = open_voltage(cap, load) - (p.rin + p.dcr + p.esr) * i_diode - v_drop;
        i_cell = i_diode + p.iq;
      end else begin
        // Leakage returns to the cell through the idle inductor.
        v_l = 0.0;
        i_branch = 0.0;
        i_diode = 0.0;
        v_drop = 0.0;
        v_lx = cell_voltage();
        leak = reverse_current(cap - v_lx);
        load = iload_now + cap / p.rdiv + leak;
        i_cell = p.iq - leak;
      end
      i_cap = i_diode - load;
      v_out = cap + p.esr * i_cap;
      if (conducting) v_lx = v_out + v_drop;
    endfunction

    // Inductor current below which the diode stops conducting.
    function real demag_end_current();
      return -open_voltage(v_cap, iload_now + v_cap / p.rdiv) / p.rpar;
    endfunction

    // The sense FET sees the switch current, which carries the rpar current as well as the
    // inductor current.
    function real sensed_current();
      return i_branch;
    endfunction

    // LX RING
    // LX rings about the cell from top, the level its charge was taken at, and the switch's body
    // diode holds it at ground until the inductor current is back at zero. Sets LX and the inductor
    // current at elapsed after the end of demagnetisation, and returns the charge given back to the
    // cell by then. The ring is taken as lossless, so rpar's damping (2*rpar*clx, 0.15 us at 7 pF)
    // is left out.
    function real ring(real top, real elapsed, output real v, output real i);
      real v_cell = cell_voltage();
      real swing = top - v_cell;
      real omega = 1.0 / $sqrt(p.l * p.clx);
      real impedance = $sqrt(p.l / p.clx);
      real t_ground, i_ground, t_held, phase;

      t_ground = swing > v_cell ? $acos(-v_cell / swing) / omega : 1.0;
      if (elapsed < t_ground) begin
        v = v_cell + swing * $cos(omega * elapsed);
        i = -swing / impedance * $sin(omega * elapsed);
        return p.clx * (top - v);
      end

      i_ground = $sqrt(swing ** 2 - v_cell ** 2) / impedance;
      t_held = p.l * i_ground / v_cell;
      if (elapsed < t_ground + t_held) begin
        v = 0.0;
        i = -i_ground + v_cell / p.l * (elapsed - t_ground);
        return p.clx * top + p.l * (i_ground ** 2 - i ** 2) / (2.0 * v_cell);
      end

      phase = omega * (elapsed - t_ground - t_held);
      v = v_cell * (1.0 - $cos(phase));
      i = v_cell / impedance * $sin(phase);
      return p.clx * (top - v) + p.l * i_ground ** 2 / (2.0 * v_cell);
    endfunction

    // COMPARATOR
    function void compare();
      real feedback = v_out / p.ratio;
      if (!request && feedback < p.vref) request = 1;
      else if (request && feedback > p.vref + p.vhyst) request = 0;
    endfunction

    // PULSE EVENTS
    function void finish_pulse();
      if (!pulse_counted) return;
      measured_pulses++;
      peak_sum += pulse_peak;
      ton_sum += t_fall - t_rise;
      charge_sum += pulse_charge;
      if (pulse_demag_time > 0) drop_sum += pulse_drop_integral / pulse_demag_time;
      demag_sum += pulse_demag_time;
      pulse_counted = 0;
    endfunction

    function void open_window();
      window = OPEN;
      t_open = t;
      vcap_open = v_cap;
      vout_min = v_out;
      vout_max = v_out;
    endfunction

    function void close_window();
      window = CLOSED;
      t_close = t;
      vcap_close = v_cap;
    endfunction

    function void record_off_time();
      off_times++;
      off_time_min = min2(off_time_min, t - t_fall);
      off_time_max = max2(off_time_max, t - t_fall);
      if (conducting) begin
        conducting_starts++;
      end else begin
        demag_to_on_min = min2(demag_to_on_min, t - t_demag);
        demag_to_on_max = max2(demag_to_on_max, t - t_demag);
      end
    endfunction

    // In zcd mode a pulse that ends an off-time starts on the LX ring, so LX keeps the part of its
    // charge that has not come back yet and the inductor starts from the ring's current. After an
    // idle time the ring has died down and LX is at the cell, as in the fixed mode.
    function void turn_on();
      bit ends_off_time = !idled && pulses_run > 0;
      bit on_ring = p.zcd == 1.0 && ends_off_time && !conducting && p.clx > 0;
      real v_ring, i_ring, returned;

      if (ends_off_time) record_off_time();
      if (on_ring) begin
        returned = ring(lx_charge / p.clx, t - t_demag, v_ring, i_ring);
        if (ring_counted) cell_charge += lx_charge - p.clx * cell_voltage() - returned;
        i_l = i_ring;
      end
      start_current_min = min2(start_current_min, i_l);
      start_current_max = max2(start_current_max, i_l);

      if (conducting) begin
        conducting = 0;
        finish_pulse();
      end

      if (p.t_window > 0) begin
        if (window == WAITING && t >= p.t_settle) open_window();
        else if (window == OPEN && t >= t_open + p.t_window) close_window();
      end else if (idled || pulses_run == 0) begin
        if (window == OPEN) begin
          bursts++;
          if (bursts == periods) close_window();
        end else if (window == WAITING && t >= p.t_settle) begin
          open_window();
        end
      end
      idled = 0;

      if (pulses_run > 0) gate_low_min = min2(gate_low_min, t - t_fall);
      pulses_run++;
      pulse_counted = window == OPEN;
      if (pulse_counted) begin
        window_pulses++;
        cell_charge += p.qpulse;   // the IP's own charge, drawn at turn-on
        if (on_ring) ring_pulses++;
      end

      switch_on = 1;
      tripped = 0;
      t_rise = t;
      solve_nodes(i_l, v_cap);
    endfunction

    // LX is charged to VOUT+VD at turn-off with the cell in series, so the cell gives
    // clx*(VOUT+VD) at VIN and the inductor only the rest of the energy that LX takes. LX rings
    // down to VIN after demagnetisation and returns all of that charge but clx*VIN to the cell,
    // and the switch dumps what is left at the next turn-on. A pulse that starts while the
    // diode still conducts gets nothing back.
    function void turn_off();
      real v_edge = v_cap + forward_drop(i_l);
      real from_inductor = 0.5 * p.clx * v_edge ** 2 - cell_voltage() * p.clx * v_edge;

      pulse_peak = i_l;
      i_l = $sqrt(max2(i_l * i_l - 2.0 * from_inductor / p.l, 0.0));
      lx_charge = p.clx * v_edge;
      if (pulse_counted) cell_charge += lx_charge;
      switch_on = 0;
      conducting = 1;
      t_fall = t;
      ton_max = max2(ton_max, t_fall - t_rise);
      off_end = t + p.toff;
      pulse_charge = 0;
      pulse_drop_integral = 0;
      pulse_demag_time = 0;
      solve_nodes(i_l, v_cap);
    endfunction

    // The inductor keeps under a milliampere when the diode stops, and that is dropped. In zcd mode
    // the detector ends the off-time tzcd later, but never before the blanking of the turn-off edge.
    function void end_demagnetisation();
      if (pulse_counted) cell_charge -= lx_charge - p.clx * cell_voltage();
      ring_counted = pulse_counted;
      t_demag = t;
      if (p.zcd == 1.0) off_end = min2(off_end, max2(t + p.tzcd, t_fall + p.tblank));
      conducting = 0;
      i_l = 0.0;
      finish_pulse();
      solve_nodes(i_l, v_cap);
    endfunction

    // STEP SIZE
    function real step_size();
      real dt = (switch_on || conducting) ? STEP_FINE : STEP_IDLE;
      real slope = v_l / p.l;

      dt = min2(dt, p.t_stop - t);
      if (p.t_step > 0 && !stepped) dt = min2(dt, p.t_step - t);
      if (switch_on) begin
        if (!tripped) dt = min2(dt, time_to(p.ipk - sensed_current(), slope));
        else dt = min2(dt, t_trip + p.tsense + p.tgate - t);
        dt = min2(dt, t_rise + p.tonmax - t);
      end else begin
        if (request) dt = min2(dt, off_end - t);
        if (conducting) dt = min2(dt, time_to(i_l - demag_end_current(), -slope));
        else if (!request) dt = min2(dt, time_to(v_out - p.ratio * p.vref, load / p.cout));
      end
      return max2(dt, TIME_TOLERANCE);
    endfunction

    // Heun step of the inductor current and capacitor voltage, with every integral taken by the
    // trapezoid rule so that charge and energy balance over a pulse.
    function void advance(real dt);
      real di_before = v_l / p.l;
      real dv_before = i_cap / p.cout;
      real cell_before = i_cell;
      real vout_before = v_out;
      real load_before = load;
      real diode_before = i_diode;
      real drop_before = v_drop;

      solve_nodes(i_l + di_before * dt, v_cap + dv_before * dt);
      i_l += 0.5 * (di_before + v_l / p.l) * dt;
      v_cap += 0.5 * (dv_before + i_cap / p.cout) * dt;

      if (window == OPEN) begin
        cell_charge += 0.5 * (cell_before + i_cell) * dt;
        load_energy += 0.5 * iload_now * (vout_before + v_out) * dt;
        load_charge += 0.5 * (load_before + load) * dt;
        vout_integral += 0.5 * (vout_before + v_out) * dt;
      end
      if (conducting) begin
        pulse_charge += 0.5 * (diode_before + i_diode) * dt;
        pulse_drop_integral += 0.5 * (drop_before + v_drop) * dt;
        pulse_demag_time += dt;
      end

      t += dt;
      if (p.t_step > 0 && !stepped && t >= p.t_step - TIME_TOLERANCE) begin
        stepped = 1;
        iload_now = p.iload_step;
        step_min = v_out;
        step_max = v_out;
      end
      solve_nodes(i_l, v_cap);
    endfunction

    // RUN
    // The model keeps its own time, so one process can run several cases in turn.
    function void run();
      t = 0.0;
      i_l = 0.0;
      v_cap = p.vout_start;
      iload_now = p.iload;
      ton_max = 0.0;
      gate_low_min = 1.0;
      off_time_min = 1.0;
      off_time_max = 0.0;
      demag_to_on_min = 1.0;
      demag_to_on_max = 0.0;
      start_current_min = 0.0;
      start_current_max = 0.0;
      window = WAITING;
      solve_nodes(i_l, v_cap);

      forever begin
        compare();
        if (window == OPEN) begin
          vout_min = min2(vout_min, v_out);
          vout_max = max2(vout_max, v_out);
        end
        if (stepped) begin
          step_min = min2(step_min, v_out);
          step_max = max2(step_max, v_out);
        end

        if (switch_on) begin
          if (!tripped && sensed_current() >= p.ipk) begin
            tripped = 1;
            t_trip = t;
          end
          if ((tripped && t >= t_trip + p.tsense + p.tgate - TIME_TOLERANCE)
              || t >= t_rise + p.tonmax - TIME_TOLERANCE)
            turn_off();
        end else if (conducting && i_l <= demag_end_current()) begin
          end_demagnetisation();
        end

        if (!switch_on && t >= off_end - TIME_TOLERANCE) begin
          if (request) turn_on();
          else if (pulses_run > 0) idled = 1;
        end

        if (t >= p.t_stop - TIME_TOLERANCE || (window == CLOSED && p.t_step == 0)) break;
        advance(step_size());
      end
    endfunction

    // FIGURES
    // Returns why the run can't be measured, empty when the figures are set.
    function string measure();
      real duration = t_close - t_open;
      real energy_in = p.vin * cell_charge + p.p_aux * duration;
      real energy_out = load_energy + 0.5 * p.cout * (vcap_close ** 2 - vcap_open ** 2);

      if (window != CLOSED && p.t_window > 0)
        return $sformatf("the window of %g s was not over by t_stop", p.t_window);
      if (window != CLOSED)
        return $sformatf("%0d of %0d periods in the window by t_stop", window == OPEN ? bursts : 0, periods);
      if (window_pulses == 0 || measured_pulses == 0) return "no pulse in the window";
      if (p.t_step > 0 && !stepped) return "the load step lies after t_stop";

      f.eff_pct = 100.0 * energy_out / energy_in;
      f.vout_mean_v = vout_integral / duration;
      f.ripple_mv = 1e3 * (vout_max - vout_min);
      f.pulse_hz = window_pulses / duration;
      f.ipk_mean_a = peak_sum / measured_pulses;
      f.ton_mean_s = ton_sum / measured_pulses;
      f.pulses = window_pulses;
      f.vd_mean_v = drop_sum / measured_pulses;
      f.charge_mean_c = charge_sum / measured_pulses;
      f.load_mean_a = load_charge / duration;
      f.energy_in_j = energy_in;
      f.energy_out_j = energy_out;
      f.window_s = duration;
      f.vout_step_min_v = step_min;
      f.vout_step_max_v = step_max;
      f.demag_mean_s = demag_sum / measured_pulses;

      if (!(finite(f.eff_pct) && finite(f.vout_mean_v) && finite(f.ripple_mv) && finite(f.pulse_hz)
            && finite(f.ipk_mean_a) && finite(f.ton_mean_s) && finite(f.vd_mean_v)
            && finite(f.charge_mean_c) && finite(f.load_mean_a) && finite(f.vout_step_min_v)
            && finite(f.vout_step_max_v) && finite(f.demag_mean_s)))
        return "a figure is not finite";
      return "";
    endfunction

    function void print();
      $display("eff_pct = %.9g", f.eff_pct);
      $display("vout_mean_v = %.9g", f.vout_mean_v);
      $display("ripple_mv = %.9g", f.ripple_mv);
      $display("pulse_hz = %.9g", f.pulse_hz);
      $display("ipk_mean_a = %.9g", f.ipk_mean_a);
      $display("ton_mean_s = %.9g", f.ton_mean_s);
      $display("pulses = %0d", window_pulses);
      $display("vd_mean_v = %.9g", f.vd_mean_v);
      $display("charge_mean_c = %.9g", f.charge_mean_c);
      $display("load_mean_a = %.9g", f.load_mean_a);
      $display("energy_in_j = %.9g", f.energy_in_j);
      $display("energy_out_j = %.9g", f.energy_out_j);
      $display("window_s = %.9g", f.window_s);
      if (p.t_step > 0) begin
        $display("vout_step_min_v = %.9g", f.vout_step_min_v);
        $display("vout_step_max_v = %.9g", f.vout_step_max_v);
      end
      if (p.zcd == 1.0) $display("demag_mean_s = %.9g", f.demag_mean_s);
    endfunction

  endclass

endpackage

module budvib;
  import budvib_pkg::*;

  initial begin
    budvib_parameters parameters;
    budvib_model model;
    string error;

    error = read_parameters(parameters);
    if (error != "") $fatal(1, "error: missing or garbled parameters:%s", error);
    model = new(parameters);
    error = model.invalid();
    if (error != "") $fatal(1, "error: %s", error);

    model.run();
    error = model.measure();
    if (error != "") $fatal(1, "error: %s", error);
    model.print();
    $finish;
  end
endmodule
