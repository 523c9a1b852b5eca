// Test-mode sequencer that freezes one path of the sample-and-hold in its hold phase.
`timescale 1ns / 1ps

module awash_sequencer #(
    parameter int SETTLE_EDGES = 6  // phi_s falling edges from entry to test_ready
) (
    input  logic clk,         // ungated phi_s, active on its falling edge
    input  logic rst_n,
    input  logic test_en,
    input  logic path_sel,    // 0 holds path a, 1 holds path b
    input  logic phi1_in,     // ungated phi1
    output logic run_s,
    output logic run1,
    output logic run2,
    output logic force1,
    output logic force2,
    output logic test_ready
);

  localparam int COUNT_BITS = $clog2(SETTLE_EDGES + 1);

  logic [1:0] reset_sync;
  logic [1:0] test_sync;
  logic reset_n;
  logic test_request;
  logic frozen;
  logic hold_path;
  logic [COUNT_BITS-1:0] settle_count;
  logic enter;
  logic resume;

  // RESET RELEASE SYNCHRONISER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // TEST ENABLE SYNCHRONISER
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test_en};
  end

  assign test_request = test_sync[1];

  // ENTRY AND RESUME
  // A phi_s edge with phi1 high closes the sampling phase of path a, one with
  // phi1 low that of path b. Both steps are taken only there, so every enable
  // has the rest of that phase and the gap before its latch closes.
  assign enter  = !frozen && test_request && (phi1_in ^ path_sel);
  assign resume = frozen && !test_request && (phi1_in ^ hold_path);

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      frozen       <= 1'b0;
      hold_path    <= 1'b0;
      settle_count <= '0;
      run_s        <= 1'b1;
      run1         <= 1'b1;
      run2         <= 1'b1;
      force1       <= 1'b0;
      force2       <= 1'b0;
      test_ready   <= 1'b0;
    end else if (enter) begin
      frozen       <= 1'b1;
      hold_path    <= path_sel;
      settle_count <= '0;
      run_s        <= 1'b0;
      run1         <= path_sel;
      run2         <= !path_sel;
      force1       <= path_sel;
      force2       <= !path_sel;
    end else if (resume) begin
      frozen     <= 1'b0;
      run_s      <= 1'b1;
      run1       <= 1'b1;
      run2       <= 1'b1;
      force1     <= 1'b0;
      force2     <= 1'b0;
      test_ready <= 1'b0;
    end else if (frozen && !test_ready) begin
      settle_count <= settle_count + 1'b1;
      if (settle_count == COUNT_BITS'(SETTLE_EDGES - 1)) test_ready <= 1'b1;
    end
  end

endmodule
