// Coherent sine record of the sample-and-hold model, written as an ngspice wrdata table.
`timescale 1ns / 1ps

module awash_sh_model_tb #(
    parameter real VDD = 1.2,
    parameter int SAMPLES = 64,          // held samples in the record, both paths
    parameter int SIGNAL_BIN = 7,        // input cycles in the record
    parameter real AMPLITUDE_V = 0.25,   // per side
    parameter real PHASE_DEG = 20.0,
    parameter real DC_V = 0.0,           // differential, added to the sine
    parameter real START_NS = 500.0,     // first sampling frame
    parameter real INPUT_STEP_NS = 0.1,
    parameter real PRINT_STEP_NS = 0.5,
    parameter real TEST_ON_NS = 0.0,     // test_en rises here, if above zero
    parameter real TEST_OFF_NS = 0.0,
    parameter bit TEST_PATH = 1'b0,
    parameter real END_NS = START_NS + SAMPLES * 50.0 + 100.0
);

  localparam real PI = 3.14159265358979;
  localparam real FREQUENCY_GHZ = SIGNAL_BIN * 0.02 / SAMPLES;  // 20 MS/s

  real vinp, vinn, ibias, vdd, vss;
  real oap, oan, obp, obn, vcm;
  logic phi_s, phi1, phi2, test_en, path_sel, rst_n, test_ready;

  awash_sh_model dut (.*);

`ifdef AWASH_FIT
  `include `AWASH_FIT
`endif

  function automatic real sine(real t);
    return 0.5 * DC_V + AMPLITUDE_V * $sin(2.0 * PI * FREQUENCY_GHZ * t + PHASE_DEG * PI / 180.0);
  endfunction

  // SUPPLIES AND INPUT
  initial begin
    vdd = VDD;
    vss = 0.0;
    ibias = 10e-6;
    test_en = 1'b0;
    path_sel = TEST_PATH;
    forever begin
      vinp = 0.5 * VDD + sine($realtime);
      vinn = 0.5 * VDD - sine($realtime);
      #(INPUT_STEP_NS);
    end
  end

  // CLOCKS
  awash_clocks clocks (.*);

  // TEST MODE
  initial
    if (TEST_ON_NS > 0.0) begin
      #(TEST_ON_NS) test_en = 1'b1;
      #(TEST_OFF_NS - TEST_ON_NS) test_en = 1'b0;
    end

  // The reset starts inactive, so that its fall is an edge for the sequencer.
  initial begin
    rst_n = 1'b1;
    #2.075 rst_n = 1'b0;
    #18 rst_n = 1'b1;
  end

  // RECORD
  // Rows fall midway between the clock edges, so an interpolated crossing lands on the edge.
  // The input column is the source itself, not its last update.
  integer file;
  string path;

  initial begin
    if (!$value$plusargs("record=%s", path)) path = "model.dat";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fwrite(file, "time vin oa ob cma cmb phi1 phi2 ready\n");
    #(0.5 * PRINT_STEP_NS);
    while ($realtime <= END_NS) begin
      $fwrite(file, "%.6e %.9e %.9e %.9e %.9e %.9e %.3f %.3f %.3f\n", $realtime * 1e-9,
              2.0 * sine($realtime), oap - oan, obp - obn, 0.5 * (oap + oan), 0.5 * (obp + obn),
              phi1 ? VDD : 0.0, phi2 ? VDD : 0.0, test_ready === 1'b1 ? VDD : 0.0);
      #(PRINT_STEP_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
