// Real-number model of the AWASH double-sampled sample-and-hold.
`timescale 1ns / 1ps

// Defaults are the model bench's fit at tt, written in by "make model_defaults" (the run is
// named in doc/model.rst). The model bench overrides every fitted one with its own fit at
// each run. u is an input side's distance from vdd/2 (V), x the sampled differential (V) and
// t the time since the internal hold phase rose (ns).
module awash_sh_model #(
    // PHASE GATES AND DRIVER
    parameter real GATE_RISE_NS = 0.613678172, // raw to gated phase, rising (read on phi1, phi2)
    parameter real GATE_FALL_NS = 0.38070866, // raw to gated phase, falling (read on phi_s)
    parameter real DRIVER_RISE_NS = 1.66871781, // gated phase to p1 or p2, rising
    parameter real DRIVER_FALL_NS = 1.09634659, // gated phase to p1 or p2, falling

    // SAMPLING
    // aperture(u) = APERTURE_NS + APERTURE_SLOPE_NS_PER_V u + APERTURE_CURVE_NS_PER_V2 u^2
    parameter real APERTURE_NS = 1.37020144,
    parameter real APERTURE_SLOPE_NS_PER_V = 0.0473130673,
    parameter real APERTURE_CURVE_NS_PER_V2 = -0.00048291276,
    parameter real SAMPLE_SKEW_NS = -7e-05,  // path b's sampling instant less path a's
    // ron(u) = RON_OHM / (1 + RON_SLOPE_PER_V u + RON_CURVE_PER_V2 u^2)
    parameter real RON_OHM = 207.87344,
    parameter real RON_SLOPE_PER_V = -0.141402166,
    parameter real RON_CURVE_PER_V2 = -0.0190399017,
    // tau(u) = (TRACK_OHM + ron(u)) (CS_FF + CTOP_FF)
    parameter real TRACK_OHM = 233.1321,
    parameter real CS_FF = 999.9392,
    // gain = 1 + CTOP_FF / CS_FF
    parameter real CTOP_FF = 7.15596473,

    // HOLD
    // final(x) = gain (x + STATIC_CUBIC_PER_V2 x^3) + OFFSET_A_V or OFFSET_B_V + memory
    parameter real STATIC_CUBIC_PER_V2 = 5.64084506e-05,
    parameter real OFFSET_A_V = 9.47853323e-05,
    parameter real OFFSET_B_V = 4.54739309e-05,
    // settle(t) = sign(final) min(SLEW_V_PER_NS t, |final| (1 - exp(-t / SETTLE_TAU_NS)))
    parameter real SLEW_V_PER_NS = 0.0359741146,
    parameter real SETTLE_TAU_NS = 3.45821449,
    // tail(x, t) = gain TAIL_CUBIC_PER_V2 x^3 exp(-t / TAIL_TAU_NS)
    parameter real TAIL_CUBIC_PER_V2 = -0.0224341288,
    parameter real TAIL_TAU_NS = 9.65552465,
    // memory(x, p) = MEMORY_PER_V (x - p) + MEMORY_CUBIC_PER_V3 (x^3 - p^3), p the other
    // path's last sample
    parameter real MEMORY_PER_V = -0.000488550442,
    parameter real MEMORY_CUBIC_PER_V3 = -4.8634334e-05,
    // d(oXp - oXn)/dt = DROOP_PER_US x, from the sampling instant on
    parameter real DROOP_PER_US = 3.58266502e-06,
    // cm(t) = vdd/2 + CM_OFFSET_V + (vdd/2 - CM_OFFSET_V) exp(-t / CM_TAU_NS)
    parameter real CM_OFFSET_V = -0.00225013009,
    parameter real CM_TAU_NS = 0.470049346,
    // vcm = vss + VCM_RATIO (vdd - vss)
    parameter real VCM_RATIO = 0.5,

    parameter real IBIAS_A = 10e-6,          // below half of this the amplifier is off
    parameter real STEP_NS = 0.5             // output update interval in hold
) (
    input  real  vinp,
    input  real  vinn,
    input  logic phi_s,
    input  logic phi1,
    input  logic phi2,
    input  logic test_en,
    input  logic path_sel,
    input  logic rst_n,
    output logic test_ready,
    input  real  ibias,
    output real  oap,
    output real  oan,
    output real  obp,
    output real  obn,
    output real  vcm,
    input  real  vdd,
    input  real  vss
);

  localparam real GAIN = 1.0 + CTOP_FF / CS_FF;
  localparam real TRACK_FF = CS_FF + CTOP_FF;

  logic run_s, run1, run2, force1, force2;

  // SEQUENCER
  awash_sequencer sequencer (
      .clk       (phi_s),
      .rst_n     (rst_n),
      .test_en   (test_en),
      .path_sel  (path_sel),
      .phi1_in   (phi1),
      .run_s     (run_s),
      .run1      (run1),
      .run2      (run2),
      .force1    (force1),
      .force2    (force2),
      .test_ready(test_ready)
  );

  // PHASE GATES
  logic enable_s, enable1, enable2;
  logic force1_held, force2_held;
  logic phi1_forced, phi2_forced;
  logic phi_sg, phi1g, phi2g;

  always_latch if (!phi_s) enable_s = run_s;
  assign #(GATE_RISE_NS, GATE_FALL_NS) phi_sg = phi_s & enable_s;

  always_latch if (phi1) force1_held = force1;
  assign phi1_forced = phi1 | force1_held;
  always_latch if (!phi1_forced) enable1 = run1;
  assign #(GATE_RISE_NS, GATE_FALL_NS) phi1g = phi1_forced & enable1;

  always_latch if (phi2) force2_held = force2;
  assign phi2_forced = phi2 | force2_held;
  always_latch if (!phi2_forced) enable2 = run2;
  assign #(GATE_RISE_NS, GATE_FALL_NS) phi2g = phi2_forced & enable2;

  // PHASE DRIVER
  // Each path phase is enabled only while the other is low, as in the interlock.
  logic p1, p2, sample_a, sample_b;

  assign #(DRIVER_RISE_NS, DRIVER_FALL_NS) p1 = phi1g & !p2;
  assign #(DRIVER_RISE_NS, DRIVER_FALL_NS) p2 = phi2g & !p1;
  assign sample_a = phi_sg & phi1g;
  assign sample_b = phi_sg & phi2g;

  // TOP PLATES
  // Index 0 and 1 are the positive and negative plates of path a, 2 and 3 those of path b.
  real top[4];  // plate voltage at plate_time
  real plate_time[4];
  real plate_input[4];  // input at plate_time
  logic tracking[4];
  real input_value[2];  // last input event of each side

  function automatic real ron(real u);
    real ratio;
    ratio = 1.0 + RON_SLOPE_PER_V * u + RON_CURVE_PER_V2 * u * u;
    // A fit that reaches zero conductance inside the range would stop tracking for good.
    if (ratio < 1e-4) ratio = 1e-4;
    return RON_OHM / ratio;
  endfunction

  function automatic real aperture(real u);
    return APERTURE_NS + APERTURE_SLOPE_NS_PER_V * u + APERTURE_CURVE_NS_PER_V2 * u * u;
  endfunction

  // The plates see the input as linear between two input events, but constant after the last
  // one. Extrapolating the last slope would turn a single DC step into a ramp without end.
  function automatic real input_at(int side, real t);
    return input_value[side];
  endfunction

  // First-order response of a plate at top to an input ramp from v0 to v1 over dt (ns)
  function automatic real track(real top, real v0, real v1, real dt);
    real tau, slope, decay;
    if (dt <= 0.0) return top;
    tau = (TRACK_OHM + ron(0.5 * (v0 + v1) - 0.5 * (vdd + vss))) * TRACK_FF * 1e-6;
    slope = (v1 - v0) / dt;
    decay = $exp(-dt / tau);
    return v1 - slope * tau + (top - v0 + slope * tau) * decay;
  endfunction

  task automatic advance(int plate, real t);
    real v;
    v = input_at(plate % 2, t);
    if (tracking[plate]) top[plate] = track(top[plate], plate_input[plate], v, t - plate_time[plate]);
    plate_time[plate] = t;
    plate_input[plate] = v;
  endtask

  task automatic input_event(int side, real v);
    real t;
    t = $realtime;
    input_value[side] = v;
    for (int plate = side; plate < 4; plate += 2) begin
      if (tracking[plate]) top[plate] = track(top[plate], plate_input[plate], v, t - plate_time[plate]);
      plate_time[plate] = t;
      plate_input[plate] = v;
    end
  endtask

  initial begin
    for (int plate = 0; plate < 4; plate++) begin
      top[plate] = 0.0;
      plate_time[plate] = 0.0;
      plate_input[plate] = 0.0;
      tracking[plate] = 1'b0;
    end
    for (int side = 0; side < 2; side++) begin
      input_value[side] = 0.0;
    end
  end

  always @(vinp) input_event(0, vinp);
  always @(vinn) input_event(1, vinn);

  // SAMPLING
  // A plate starts from the reset gate level and tracks while its bootstrap clock is high. Both
  // plates of a path stop together, at that clock's fall plus the mean of the apertures at
  // their input levels. The odd part of the aperture cancels between the sides, and two stops
  // a few ps apart would straddle an input event and take the input from different events.
  real sampled_a, sampled_b;  // differential at the sampling instants (V)
  real sample_time_a, sample_time_b;

  task automatic start_tracking(int first);
    for (int plate = first; plate < first + 2; plate++) begin
      advance(plate, $realtime);
      top[plate] = vss;
      tracking[plate] = 1'b1;
    end
  endtask

  task automatic sample(int first);
    real half, skew, delay;
    half = 0.5 * (vdd + vss);
    skew = (first == 0) ? -0.5 * SAMPLE_SKEW_NS : 0.5 * SAMPLE_SKEW_NS;
    delay = 0.5 * (aperture(input_at(0, $realtime) - half) + aperture(input_at(1, $realtime) - half))
        + skew;
    if (delay > 0.0) #(delay);
    for (int plate = first; plate < first + 2; plate++) begin
      advance(plate, $realtime);
      tracking[plate] = 1'b0;
    end
  endtask

  always @(posedge sample_a) start_tracking(0);
  always @(posedge sample_b) start_tracking(2);

  always @(negedge sample_a) begin
    sample(0);
    sampled_a = top[0] - top[1];
    sample_time_a = $realtime;
  end

  always @(negedge sample_b) begin
    sample(2);
    sampled_b = top[2] - top[3];
    sample_time_b = $realtime;
  end

  // HOLD
  // Both outputs start at vdd. The differential follows the slower of a slew and the
  // loop's exponential, so its late residual is linear and the cubic tail, which decays with
  // the common-mode loop, carries the rest. Outside its hold a path's outputs sit at vdd.
  function automatic real settled(real final_value, real t);
    real size, linear, slewed;
    if (t <= 0.0) return 0.0;
    size = final_value < 0.0 ? -final_value : final_value;
    linear = size * (1.0 - $exp(-t / SETTLE_TAU_NS));
    slewed = SLEW_V_PER_NS * t;
    return (final_value < 0.0 ? -1.0 : 1.0) * (slewed < linear ? slewed : linear);
  endfunction

  function automatic real memory(real x, real prior);
    return MEMORY_PER_V * (x - prior) + MEMORY_CUBIC_PER_V3 * (x * x * x - prior * prior * prior);
  endfunction

  function automatic real held(real x, real prior, real offset, real t, real since_sample);
    real final_value, tail, droop;
    final_value = GAIN * (x + STATIC_CUBIC_PER_V2 * x * x * x) + offset + memory(x, prior);
    tail = GAIN * TAIL_CUBIC_PER_V2 * x * x * x * $exp(-t / TAIL_TAU_NS);
    droop = DROOP_PER_US * x * since_sample * 1e-3;
    return settled(final_value, t) + tail + droop;
  endfunction

  function automatic real common_mode(real t);
    real half, final_cm;
    half = 0.5 * (vdd + vss);
    final_cm = half + CM_OFFSET_V;
    return final_cm + (vdd - final_cm) * $exp(-t / CM_TAU_NS);
  endfunction

  // The other path's sample at the start of each hold, which that path has just held
  real hold_start_a, hold_start_b;
  real prior_a, prior_b;
  logic holding_a, holding_b;
  logic biased;

  assign biased = ibias > 0.5 * IBIAS_A;

  initial begin
    holding_a = 1'b0;
    holding_b = 1'b0;
  end

  always @(posedge p2) begin
    hold_start_a = $realtime;
    prior_a = sampled_b;
    holding_a = 1'b1;
  end
  always @(negedge p2) holding_a = 1'b0;

  always @(posedge p1) begin
    hold_start_b = $realtime;
    prior_b = sampled_a;
    holding_b = 1'b1;
  end
  always @(negedge p1) holding_b = 1'b0;

  task automatic path_outputs(input logic holding, input real hold_start, input real sampled,
                              input real prior, input real offset, input real sample_time,
                              output real positive, output real negative);
    real t, cm, vd;
    t = $realtime;
    if (holding === 1'b1 && biased) begin
      cm = common_mode(t - hold_start);
      vd = held(sampled, prior, offset, t - hold_start, t - sample_time);
      positive = cm + 0.5 * vd;
      negative = cm - 0.5 * vd;
    end else begin
      positive = vdd;
      negative = vdd;
    end
  endtask

  task automatic update_outputs;
    path_outputs(holding_a, hold_start_a, sampled_a, prior_a, OFFSET_A_V, sample_time_a, oap, oan);
    path_outputs(holding_b, hold_start_b, sampled_b, prior_b, OFFSET_B_V, sample_time_b, obp, obn);
  endtask

  always @(holding_a or holding_b or biased or vdd) update_outputs();

  initial forever begin
    #(STEP_NS);
    update_outputs();
  end

  // REFERENCE
  always @(vdd or vss) vcm = vss + VCM_RATIO * (vdd - vss);

endmodule
