// Insigma front-end model
`timescale 1ns / 1ps

module insigma_model (
    input  logic ph,
    input  logic loop_rst,
    input  logic bias_en,
    input  logic range_sel,
    output logic dec
);

  // sensor and pin
  real vsensor = 1.8;
  real rsens = 362.5e3;
  real cpin = 20.15e-12;
  real cpin_macro = 0.0;  // on chip, added to each job's cpin
  real pin_leakage = 0.0;

  // reference levels and the vdump source
  real vrefhi = 0.75;
  real vreflo = 0.35;
  real vdump = 0.35;
  real rdump = 100.0;

  // charge per decision, one set for each range, indexed by range_sel
  // qref = qref0 + qref_slope1*s + qref_slope2*s*s + qref_pin*(v_open - vreflo)
  //        + qref_dump*(vdump - 0.35) + qref_rdump*(rdump - 100) + qref_repeat (after a draw)
  real qref0[2] = '{1.6e-12, 0.4e-12};
  real qref_slope1[2] = '{0.0, 0.0};
  real qref_slope2[2] = '{0.0, 0.0};
  real qref_pin[2] = '{0.0, 0.0};
  real qref_dump[2] = '{0.0, 0.0};
  real qref_rdump[2] = '{0.0, 0.0};
  real qref_repeat[2] = '{0.0, 0.0};

  // integrator
  real gm1 = 20e-6;
  real gm3 = 0.0;
  real integ_offset = 0.0;
  real cint = 8e-12;
  real vint_low = 0.05;
  real vint_high = 1.75;

  // steering return, the sink's charge for each range
  real qsteer[2] = '{0.4e-12, 0.1e-12};
  real ccouple = 8e-12;
  real rreturn = 130e3;

  // comparator
  real tcmp = 5e-9;
  real cmp_offset = 0.0;

  // state
  real t_state = 0.0;
  real v_pin = 1.8;
  real q_int = 0.0;
  real u_ret = 0.0;
  real vint = 0.75;
  real t_rise = 0.0;
  real t_half = 125e-9;
  logic decision = 1'b0;
  logic drew_last = 1'b0;
  logic running = 1'b0;
  logic holding = 1'b0;

  // records
  int trace_fd = 0;
  int draws = 0;
  real q_drawn = 0.0;
  real q_sensor = 0.0;
  real qref_last = 0.0;

  function real now();
    return $realtime * 1e-9;
  endfunction

  // response of a first-order lag (rate w) to exp(-s t), from rest, given both exponentials
  function real lag_exp(input real s, input real w, input real dt, input real es, input real ew);
    if ($abs(w - s) * dt < 1e-9) return dt * ew;
    return (es - ew) / (w - s);
  endfunction

  // integral of exp(-s t) over dt, given exp(-s dt)
  function real integral_exp(input real s, input real dt, input real es);
    if (s * dt < 1e-12) return dt;
    return (1.0 - es) / s;
  endfunction

  function real series_c();
    return cint * ccouple / (cint + ccouple);
  endfunction

  function real vint_of(input real q, input real u);
    return vrefhi + (q + ccouple * u) / (cint + ccouple);
  endfunction

  // Advance pin, integrator and return to time t
  // Between events the pin relaxes toward v_inf, so the integrator input is
  // x(t) = c + d*E with E = exp(-t/tau_pin), and a cubic Gm gives four exponentials.
  task advance(input real t);
    real dt, tau_pin, v_inf, c, d, a0, a1, a2, a3, s, w, cs, e1, e2, e3, ew, v_new;
    dt = t - t_state;
    if (dt <= 0.0) return;
    tau_pin = rsens * cpin;
    v_inf = vsensor - pin_leakage * rsens;
    e1 = $exp(-dt / tau_pin);
    v_new = v_inf - (v_inf - v_pin) * e1;
    q_sensor = q_sensor + cpin * (v_new - v_pin) + pin_leakage * dt;

    // S_pre holds the pin at vdump through the wake hold
    if (holding) begin
      q_sensor = q_sensor - cpin * (v_new - v_pin) + (vsensor - vdump) / rsens * dt;
      v_new = vdump;
    end

    if (running) begin
      c = v_inf - vreflo - integ_offset;
      d = v_pin - v_inf;
      a0 = gm1 * c + gm3 * c * c * c;
      a1 = gm1 * d + 3.0 * gm3 * c * c * d;
      a2 = 3.0 * gm3 * c * d * d;
      a3 = gm3 * d * d * d;
      s = 1.0 / tau_pin;
      cs = series_c();
      w = 1.0 / (rreturn * cs);
      e2 = e1 * e1;
      e3 = e2 * e1;
      ew = $exp(-w * dt);

      // island charge from the Gm current
      q_int = q_int + a0 * dt + a1 * integral_exp(s, dt, e1) + a2 * integral_exp(2.0 * s, dt, e2)
              + a3 * integral_exp(3.0 * s, dt, e3);

      // node n: relaxes through R, driven by the Gm current
      u_ret = u_ret * ew
              + (a0 * lag_exp(0.0, w, dt, 1.0, ew) + a1 * lag_exp(s, w, dt, e1, ew)
                 + a2 * lag_exp(2.0 * s, w, dt, e2, ew) + a3 * lag_exp(3.0 * s, w, dt, e3, ew)) / cint;

      // output swing
      vint = vint_of(q_int, u_ret);
      if (vint > vint_high) q_int = q_int - (vint - vint_high) * (cint + ccouple);
      if (vint < vint_low) q_int = q_int + (vint_low - vint) * (cint + ccouple);
      vint = vint_of(q_int, u_ret);
    end
    v_pin = v_new;
    t_state = t;
  endtask

  // charge of one decision for the pin state at S_pin opening
  function real reference_charge(input real v_open);
    real slope, q;
    slope = (vsensor - pin_leakage * rsens - v_open) / (rsens * cpin);
    q = qref0[range_sel] + qref_slope1[range_sel] * slope + qref_slope2[range_sel] * slope * slope
        + qref_pin[range_sel] * (v_open - vreflo) + qref_dump[range_sel] * (vdump - 0.35)
        + qref_rdump[range_sel] * (rdump - 100.0);
    if (drew_last) q = q + qref_repeat[range_sel];
    return q;
  endfunction

  // Draw one reference charge
  // The model steps once per period, so the draw, which starts tcmp after ph rises, and the
  // sink, which runs from then until ph falls, are applied at the edge as equivalent steps.
  // The pin's relaxation is linear, so its voltage at S_pin opening is the undrawn pin
  // advanced by t_half, less q/cpin.
  task draw();
    real v_inf, v_undrawn, q, gm_local, x, dq_int, w, width, sink_step;
    v_inf = vsensor - pin_leakage * rsens;
    v_undrawn = v_inf - (v_inf - v_pin) * $exp(-t_half / (rsens * cpin));
    q = reference_charge(v_undrawn - qref0[range_sel] / cpin);
    q = reference_charge(v_undrawn - q / cpin);

    // pin and the integrator's charge over the comparator delay
    x = v_pin - vreflo - integ_offset;
    gm_local = gm1 + 3.0 * gm3 * x * x;
    dq_int = gm_local * (q / cpin) * tcmp;
    v_pin = v_pin - q / cpin;
    q_int = q_int + dq_int;
    u_ret = u_ret + dq_int / cint;

    // steering sink, as the step at the edge that leaves node n where the pulse would
    w = 1.0 / (rreturn * series_c());
    width = t_half - tcmp;
    sink_step = qsteer[range_sel] * $exp(w * t_half) * (1.0 - $exp(-w * width)) / (w * width);
    u_ret = u_ret - sink_step / series_c();
    vint = vint_of(q_int, u_ret);

    q_drawn = q_drawn + q;
    qref_last = q;
    draws = draws + 1;
  endtask

  // Reset the loop state
  task hold_loop();
    v_pin = vdump;
    q_int = 0.0;
    u_ret = 0.0;
    vint = vint_of(q_int, u_ret);
    decision = 1'b0;
    drew_last = 1'b0;
  endtask

  // Shift the pin, to set the loop's phase at a window start
  task shift_pin(input real dv);
    advance(now());
    v_pin = v_pin + dv;
  endtask

  // Read corner parameters as name-value lines
  task load_parameters(input string path);
    int fd, got, line;
    logic [8*24-1:0] name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    line = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f\n", name, value);
      line = line + 1;
      if (got == 2) set_parameter(name, value);
      else if (got > 0 || !$feof(fd)) $fatal(1, "model: %s line %0d is not a name and a number", path, line);
    end
    $fclose(fd);
  endtask

  task set_parameter(input logic [8*24-1:0] name, input real value);
    case (name)
      "qref0": qref0[0] = value;
      "r1_qref0": qref0[1] = value;
      "qref_slope1": qref_slope1[0] = value;
      "r1_qref_slope1": qref_slope1[1] = value;
      "qref_slope2": qref_slope2[0] = value;
      "r1_qref_slope2": qref_slope2[1] = value;
      "qref_pin": qref_pin[0] = value;
      "r1_qref_pin": qref_pin[1] = value;
      "qref_dump": qref_dump[0] = value;
      "r1_qref_dump": qref_dump[1] = value;
      "qref_rdump": qref_rdump[0] = value;
      "r1_qref_rdump": qref_rdump[1] = value;
      "qref_repeat": qref_repeat[0] = value;
      "r1_qref_repeat": qref_repeat[1] = value;
      "cpin_macro": cpin_macro = value;
      "gm1": gm1 = value;
      "gm3": gm3 = value;
      "integ_offset": integ_offset = value;
      "cint": cint = value;
      "vint_low": vint_low = value;
      "vint_high": vint_high = value;
      "qsteer": qsteer[0] = value;
      "r1_qsteer": qsteer[1] = value;
      "ccouple": ccouple = value;
      "rreturn": rreturn = value;
      "tcmp": tcmp = value;
      "cmp_offset": cmp_offset = value;
      "vsensor": vsensor = value;
      "rsens": rsens = value;
      "cpin": cpin = value;
      "pin_leakage": pin_leakage = value;
      "vrefhi": vrefhi = value;
      "vreflo": vreflo = value;
      "vdump": vdump = value;
      "rdump": rdump = value;
      default: $fatal(1, "model: unknown parameter %s", name);
    endcase
  endtask

  initial dec = 1'b0;

  // Decide on the rising phase edge
  always @(posedge ph) begin
    advance(now());
    if (t_rise > 0.0 && now() - t_rise < 1e-6) t_half = (now() - t_rise) / 2.0;
    t_rise = now();
    if (running) begin
      decision = (vint - vrefhi > cmp_offset);
      if (trace_fd != 0) $fdisplay(trace_fd, "%.6e %.6e %.6e", now(), v_pin, vint);
      if (decision) draw();
      if (trace_fd != 0 && decision) $fdisplay(trace_fd, "%.6e %.6e %.6e", now(), v_pin, vint);
      drew_last = decision;
      #(tcmp * 1e9);
      if (running) dec = decision;
    end
  end

  // Hold the loop in reset and off
  // The state is advanced in the mode of the interval that ends here, then the mode changes.
  always @(loop_rst or bias_en) begin
    advance(now());
    holding = bias_en && loop_rst;
    running = bias_en && !loop_rst;
    if (holding) hold_loop();
    if (!running) dec = 1'b0;
  end

endmodule
