// ============================================================================
// seq_reset.sv  Unknown sequencer outputs after reset and power-down
// ============================================================================

`timescale 1ns / 1ps

module seq_reset;

  logic clk           = 1'b0;
  logic clock_running = 1'b1;

  always #5 if (clock_running || clk) clk = !clk;

  // Every input is known from the start, and rst_n is low
  logic       rst_n       = 1'b0;
  logic       pd          = 1'b0;
  logic       disc        = 1'b0;
  logic [8:0] cfg_fast    = 9'd200;
  logic [8:0] cfg_settle  = 9'd100;
  logic [5:0] cfg_lockout = 6'd10;
  logic       cfg_shd     = 1'b1;

  logic fast_csa, fast_shaper, shift, gate;

  arosh_seq dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .pd          (pd),
    .disc        (disc),
    .cfg_fast    (cfg_fast),
    .cfg_settle  (cfg_settle),
    .cfg_lockout (cfg_lockout),
    .cfg_shd     (cfg_shd),
    .fast_csa    (fast_csa),
    .fast_shaper (fast_shaper),
    .shift       (shift),
    .gate        (gate)
  );

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int checks          = 0;
  int unknown_outputs = 0;

  task automatic check_bit(string point, string name, logic value);
    checks++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("unknown at %.3f ns, %s: %s is %b", $realtime, point, name, value);
    end
  endtask

  task automatic check_outputs(string point);
    check_bit(point, "fast_csa",    fast_csa);
    check_bit(point, "fast_shaper", fast_shaper);
    check_bit(point, "shift",       shift);
    check_bit(point, "gate",        gate);
  endtask

  task automatic check_cycles(string point, int count);
    repeat (count) begin
      @(posedge clk);
      #2;
      check_outputs(point);
    end
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    #0.5;

    // Reset with the clock running
    check_cycles("in reset", 3);
    rst_n = 1'b1;
    check_cycles("after reset", 450);

    // Power-down with the clock running
    pd = 1'b1;
    #0.5;
    check_outputs("PD rising, clock running");
    check_cycles("in PD, clock running", 5);
    pd = 1'b0;
    check_cycles("after PD, clock running", 450);

    // Power-down with the clock stopped
    @(posedge clk);
    #1;
    clock_running = 1'b0;
    #1;
    pd = 1'b1;
    #0.5;
    check_outputs("PD rising, clock stopped");
    #500;
    check_outputs("in PD, clock stopped");
    pd = 1'b0;
    #0.5;
    check_outputs("PD released, clock stopped");
    clock_running = 1'b1;
    check_cycles("after PD, clock restarted", 450);

    // Reset with the clock stopped
    @(posedge clk);
    #1;
    clock_running = 1'b0;
    #1;
    rst_n = 1'b0;
    #0.5;
    check_outputs("reset, clock stopped");
    rst_n = 1'b1;
    #0.5;
    clock_running = 1'b1;
    check_cycles("after reset, clock restarted", 450);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);

    if (checks == 0)
      $fatal(1, "no checks were made");
    $finish;
  end

endmodule
