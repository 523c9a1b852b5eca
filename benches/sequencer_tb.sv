// Self-checking testbench of the test-mode sequencer, run around the real-number model.
`timescale 1ns / 1ps

module sequencer_tb #(
    parameter real VDD = 1.2,
    parameter real FIRST_V = 0.3,        // differential input held in test mode
    parameter real SECOND_V = -0.2,      // input forced while frozen, and seen after resume
    parameter real TOLERANCE_V = 0.01,   // held value against its input
    parameter int READY_EDGES = 16,      // phi_s falls from test_en to test_ready
    parameter int RESUME_EDGES = 8,      // phi_s falls from test_en low to test_ready low
    parameter real RUNT_NS = 30.0,       // shortest high pulse of a gated phase
    parameter real GAP_NS = 1.5          // shortest low gap of a gated phase
);

  real vinp, vinn, ibias, vdd, vss;
  real oap, oan, obp, obn, vcm;
  logic phi_s, phi1, phi2, test_en, path_sel, rst_n, test_ready;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  awash_sh_model dut (.*);

  // CLOCKS
  awash_clocks clocks (.*);

  // CHECKS
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(real value, real target);
    return value > target - TOLERANCE_V && value < target + TOLERANCE_V;
  endfunction

  function automatic bit released(real positive, real negative);
    return positive > vdd - 1e-3 && negative > vdd - 1e-3;
  endfunction

  function automatic real path_output(int path);
    return path == 0 ? oap - oan : obp - obn;
  endfunction

  function automatic bit path_released(int path);
    return path == 0 ? released(oap, oan) : released(obp, obn);
  endfunction

  task automatic set_input(real differential);
    vinp = 0.5 * VDD + 0.5 * differential;
    vinn = 0.5 * VDD - 0.5 * differential;
  endtask

  // Waits until offset_ns into the next frame.
  task automatic frame_offset(real offset_ns);
    real now, next;
    now = $realtime;
    next = 100.0 * ($floor(now / 100.0) + 1.0) + offset_ns;
    #(next - now);
  endtask

  // Reads each path 1 ns before its raw hold phase falls, over whole frames.
  task automatic check_running(int frames, real target, string what);
    repeat (frames) begin
      frame_offset(47.0);
      check(near(path_output(1), target), $sformatf("%s: path b holds %0.4f V for %0.4f V", what, path_output(1), target));
      #50;
      check(near(path_output(0), target), $sformatf("%s: path a holds %0.4f V for %0.4f V", what, path_output(0), target));
    end
  endtask

  // GATED PHASES
  // No gated phase may carry a runt pulse or a short gap, and the path phases never overlap.
  bit checking_phases = 1'b0;

  gated_phase_check #(.NAME("phi_s"), .RUNT_NS(RUNT_NS), .GAP_NS(GAP_NS)) check_s (dut.phi_sg, checking_phases);
  gated_phase_check #(.NAME("phi1"), .RUNT_NS(RUNT_NS), .GAP_NS(GAP_NS)) check_1 (dut.phi1g, checking_phases);
  gated_phase_check #(.NAME("phi2"), .RUNT_NS(RUNT_NS), .GAP_NS(GAP_NS)) check_2 (dut.phi2g, checking_phases);

  always @(dut.p1 or dut.p2) begin
    if (checking_phases && dut.p1 === 1'b1 && dut.p2 === 1'b1) check(1'b0, "path phases overlap");
  end

  // FROZEN PATH
  // While test_ready is high the chosen path must hold its frozen value and the other path
  // must stay released, read every nanosecond.
  int frozen_path = -1;
  real frozen_v = 0.0;
  int frozen_misses = 0;

  initial forever begin
    #1;
    if (frozen_path >= 0 && test_ready === 1'b1) begin
      if (!near(path_output(frozen_path), frozen_v) || !path_released(1 - frozen_path)) frozen_misses++;
    end
  end

  // ONE TEST-MODE CYCLE
  task automatic test_mode_cycle(int path, real enter_ns, real leave_ns);
    string name;
    int edges;
    name = $sformatf("path %s, test_en up at %0.0f ns, down at %0.0f ns", path == 0 ? "a" : "b", enter_ns, leave_ns);

    // The first hold after an input change may carry the sample taken before it.
    set_input(FIRST_V);
    #100;
    check_running(3, FIRST_V, {name, ", before entry"});

    // Entry
    frame_offset(enter_ns);
    path_sel = path[0];
    test_en = 1'b1;
    edges = 0;
    while (test_ready !== 1'b1 && edges < READY_EDGES) begin
      @(negedge phi_s);
      edges++;
      #10;
    end
    check(test_ready === 1'b1, {name, ": test_ready never rose"});
    frozen_path = path;
    frozen_v = FIRST_V;
    frozen_misses = 0;

    // Freeze with a changed input
    #300;
    set_input(SECOND_V);
    #500;
    check(test_ready === 1'b1, {name, ": test_ready fell while test_en was high"});

    // Resume at speed
    frame_offset(leave_ns);
    test_en = 1'b0;
    edges = 0;
    while (test_ready !== 1'b0 && edges < RESUME_EDGES) begin
      @(negedge phi_s);
      edges++;
    end
    check(test_ready === 1'b0, {name, ": test_ready never fell"});
    check(frozen_misses == 0, $sformatf("%s: frozen path left its value or the other path held, %0d ns", name, frozen_misses));
    frozen_path = -1;

    // The path that samples first after resume must hold the new input in its very first hold.
    if (path == 0) @(posedge dut.p1);
    else @(posedge dut.p2);
    #46;
    check(near(path_output(1 - path), SECOND_V), $sformatf("%s: first sample after resume %0.4f V for %0.4f V", name, path_output(1 - path), SECOND_V));
    check_running(3, SECOND_V, {name, ", after resume"});
  endtask

  // RESET
  task automatic count_unknown(logic value, string name);
    if (value !== 1'b0 && value !== 1'b1) begin
      reset_unknowns++;
      $display("UNKNOWN at %0.1f ns: %s", $realtime, name);
    end
  endtask

  task automatic count_unknown_real(real value, string name);
    if (value != value) begin
      reset_unknowns++;
      $display("UNKNOWN at %0.1f ns: %s", $realtime, name);
    end
  endtask

  task automatic check_reset_outputs;
    count_unknown(test_ready, "test_ready");
    count_unknown(dut.sequencer.run_s, "run_s");
    count_unknown(dut.sequencer.run1, "run1");
    count_unknown(dut.sequencer.run2, "run2");
    count_unknown(dut.sequencer.force1, "force1");
    count_unknown(dut.sequencer.force2, "force2");
    count_unknown(dut.phi_sg, "phi_sg");
    count_unknown(dut.phi1g, "phi1g");
    count_unknown(dut.phi2g, "phi2g");
    count_unknown_real(oap, "oap");
    count_unknown_real(oan, "oan");
    count_unknown_real(obp, "obp");
    count_unknown_real(obn, "obn");
    count_unknown_real(vcm, "vcm");
  endtask

  // SEQUENCE
  initial begin
    vdd = VDD;
    vss = 0.0;
    ibias = 10e-6;
    test_en = 1'b0;
    path_sel = 1'b0;
    set_input(FIRST_V);

    // Reset is asserted a few ns after time 0, because a level already low at 0 makes no edge in Icarus.
    rst_n = 1'b1;
    #5 rst_n = 1'b0;
    #250;
    check_reset_outputs();
    rst_n = 1'b1;
    #400;
    check_reset_outputs();
    check(test_ready === 1'b0, "test_ready high after reset");

    checking_phases = 1'b1;
    check_running(3, FIRST_V, "at speed after reset");
    for (int path = 0; path < 2; path++) begin
      for (int step = 0; step < 20; step++) begin
        test_mode_cycle(path, 5.0 * step, 5.0 * ((step * 7 + 3) % 20));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule

// Pulse and gap widths of one gated phase, counted by the testbench's own check task
module gated_phase_check #(
    parameter NAME = "phase",
    parameter real RUNT_NS = 30.0,
    parameter real GAP_NS = 1.5
) (
    input logic phase,
    input bit   enable
);

  real rise = 0.0;
  real fall = 0.0;

  always @(posedge phase) begin
    if (enable) sequencer_tb.check($realtime - fall >= GAP_NS, $sformatf("%s gap too short", NAME));
    rise = $realtime;
  end

  always @(negedge phase) begin
    if (enable) sequencer_tb.check($realtime - rise >= RUNT_NS, $sformatf("%s runt of %0.2f ns", NAME, $realtime - rise));
    fall = $realtime;
  end

endmodule
