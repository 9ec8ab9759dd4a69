// ============================================================================
// seq_bench.sv  Sequencer against its reference model
// ============================================================================

`timescale 1ns / 1ps

module seq_bench;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam int RandomCycles  = 100000;
  localparam int SyncStages    = 2;
  localparam int RearmCycles   = 4;
  localparam int TimeoutCycles = 100;
  localparam int ReportLimit   = 20;
  localparam int StateLimit    = 2000;

  integer seed = 7;

  // --------------------------------------------------------------------------
  // Clock, inputs and the design
  // --------------------------------------------------------------------------

  // Clock edges lie on multiples of 5 ns, also after a restart. Every input
  // moves on a 100 ps grid offset by 37 ps, so that no input changes on a
  // clock edge and the model and the design sample the same levels.
  logic clk           = 1'b0;
  logic clock_running = 1'b1;
  int   cycle         = 0;

  always #5 if (clock_running || clk) clk = !clk;

  always @(posedge clk) cycle++;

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
  // Reference model
  // --------------------------------------------------------------------------

  typedef enum int {SLEEP, FAST, HANDOVER, SETTLE, REARM, ARMED, FIRED, LOCKOUT} phase_t;

  phase_t     phase         = SLEEP;
  int         phase_cycles  = 0;
  int         release_edges = 0;
  logic [1:0] disc_samples  = 2'b00;
  logic       rearm_spoiled = 1'b0;
  logic       timed_out     = 1'b0;
  logic       armed_hit     = 1'b0;

  logic model_fast_csa    = 1'b0;
  logic model_fast_shaper = 1'b0;
  logic model_shift       = 1'b1;
  logic model_gate        = 1'b0;

  int hits, timeouts, spoiled_rearms, settle_pauses, lockout_pauses;
  int sleeps, stopped_clock_sleeps;

  // A count of zero gives one cycle: every state, once entered, lasts at
  // least one clock.
  function automatic int at_least_one(int count);
    return (count < 1) ? 1 : count;
  endfunction

  function automatic logic shifted_phase(phase_t p);
    return p == SLEEP || p == FAST || p == HANDOVER || p == SETTLE;
  endfunction

  task automatic model_outputs();
    model_fast_csa    = (phase == FAST);
    model_fast_shaper = (phase == FAST) || (phase == HANDOVER);
    model_shift       = shifted_phase(phase) || ((phase == FIRED || phase == LOCKOUT) && cfg_shd);
    model_gate        = (phase == ARMED) || (phase == FIRED && armed_hit && !timed_out);
  endtask

  task automatic enter(phase_t next);
    phase        = next;
    phase_cycles = 0;
  endtask

  task automatic model_sleep();
    if (phase != SLEEP)
      sleeps++;
    enter(SLEEP);
    release_edges = 0;
    if (!rst_n)
      disc_samples = 2'b00;
    model_outputs();
  endtask

  // The state sees DISC as sampled two edges earlier
  task automatic model_edge();
    logic seen;

    seen         = disc_samples[1];
    disc_samples = rst_n ? {disc_samples[0], disc} : 2'b00;

    if (!rst_n || pd) begin
      model_sleep();
      return;
    end

    case (phase)
      SLEEP: begin
        release_edges++;
        if (release_edges > SyncStages)
          enter(FAST);
      end

      FAST: begin
        phase_cycles++;
        if (phase_cycles >= at_least_one(cfg_fast))
          enter(HANDOVER);
      end

      HANDOVER: begin
        phase_cycles++;
        if (phase_cycles >= at_least_one(cfg_fast / 2))
          enter(SETTLE);
      end

      SETTLE: begin
        if (seen)
          settle_pauses++;
        else
          phase_cycles++;
        if (phase_cycles >= at_least_one(cfg_settle)) begin
          enter(REARM);
          rearm_spoiled = 1'b0;
        end
      end

      REARM: begin
        phase_cycles++;
        if (seen)
          rearm_spoiled = 1'b1;
        if (phase_cycles == RearmCycles) begin
          if (rearm_spoiled) begin
            spoiled_rearms++;
            enter(FIRED);
            armed_hit = 1'b0;
          end else begin
            enter(ARMED);
          end
        end
      end

      ARMED: begin
        if (seen) begin
          hits++;
          enter(FIRED);
          armed_hit = 1'b1;
          timed_out = 1'b0;
        end
      end

      FIRED: begin
        if (!seen) begin
          enter(LOCKOUT);
        end else begin
          phase_cycles++;
          if (phase_cycles == TimeoutCycles && armed_hit) begin
            timeouts++;
            timed_out = 1'b1;
          end
        end
      end

      LOCKOUT: begin
        if (seen)
          lockout_pauses++;
        else
          phase_cycles++;
        if (phase_cycles >= at_least_one(cfg_lockout)) begin
          enter(REARM);
          rearm_spoiled = 1'b0;
        end
      end
    endcase

    model_outputs();
  endtask

  always @(posedge clk)
    model_edge();

  always @(posedge pd or negedge rst_n)
    model_sleep();

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic report(string message);
    if (failures <= ReportLimit)
      $display("mismatch at %.3f ns: %s", $realtime, message);
  endtask

  task automatic compare_one(string name, logic actual, logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      report($sformatf("%s is %b, model %b in %s", name, actual, expected, phase.name()));
    end
  endtask

  task automatic compare();
    compare_one("fast_csa",    fast_csa,    model_fast_csa);
    compare_one("fast_shaper", fast_shaper, model_fast_shaper);
    compare_one("shift",       shift,       model_shift);
    compare_one("gate",        gate,        model_gate);
  endtask

  task automatic expect_equal(string name, int actual, int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      report($sformatf("%s is %0d, expected %0d", name, actual, expected));
    end
  endtask

  always @(negedge clk)
    compare();

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  task automatic wait_tenths(int tenths);
    #(tenths * 0.1);
  endtask

  // Ends 1.037 ns after a rising edge, on the stimulus grid
  task automatic wait_cycles(int count);
    if (count > 0) begin
      repeat (count) @(posedge clk);
      #1.037;
    end
  endtask

  task automatic wait_phase(phase_t target);
    int waited;

    for (waited = 0; phase != target; waited++) begin
      if (waited == StateLimit)
        $fatal(1, "model did not reach %s within %0d cycles", target.name(), StateLimit);
      wait_cycles(1);
    end
  endtask

  function automatic int random_between(int low, int high);
    return low + ({$random(seed)} % (high - low + 1));
  endfunction

  task automatic disc_pulse(int high_tenths, int low_tenths);
    disc = 1'b1;
    wait_tenths(high_tenths);
    disc = 1'b0;
    wait_tenths(low_tenths);
  endtask

  task automatic configure(int fast_cycles, int settle_cycles, int lockout_cycles, logic shd);
    cfg_fast    = fast_cycles;
    cfg_settle  = settle_cycles;
    cfg_lockout = lockout_cycles;
    cfg_shd     = shd;
  endtask

  // --------------------------------------------------------------------------
  // Directed cases
  // --------------------------------------------------------------------------

  // From PD release or restart: FAST for cfg_fast cycles, then the hand-over,
  // SETTLE and REARM before GATE rises, with DISC held low
  task automatic check_wake_up(string label);
    int waited, fast_cycles, disarmed_cycles;

    for (waited = 0; waited < SyncStages + 4 && !fast_csa; waited++)
      wait_cycles(1);
    for (fast_cycles = 0; fast_csa && fast_cycles < StateLimit; fast_cycles++)
      wait_cycles(1);
    for (disarmed_cycles = 0; !gate && disarmed_cycles < StateLimit; disarmed_cycles++)
      wait_cycles(1);

    expect_equal({label, " FAST cycles"}, fast_cycles, at_least_one(cfg_fast));
    expect_equal({label, " cycles from FAST to GATE"}, disarmed_cycles,
                 at_least_one(cfg_fast / 2) + at_least_one(cfg_settle) + RearmCycles);
  endtask

  task automatic power_down_running(int sleep_cycles);
    pd = 1'b1;
    wait_cycles(sleep_cycles);
    pd = 1'b0;
  endtask

  // The clock stops in the cycle in which PD rises, and restarts in the
  // cycle in which PD falls
  task automatic power_down_stopped(int sleep_tenths);
    wait_cycles(1);
    clock_running = 1'b0;
    wait_tenths(random_between(1, 30));
    pd = 1'b1;
    stopped_clock_sleeps++;
    wait_tenths(5);
    compare();
    wait_tenths(sleep_tenths);
    compare();
    pd = 1'b0;
    wait_tenths(random_between(1, 30));
    compare();
    clock_running = 1'b1;
  endtask

  task automatic wake_up(int fast_cycles, int settle_cycles, int lockout_cycles, logic shd);
    pd = 1'b1;
    wait_tenths(50);
    configure(fast_cycles, settle_cycles, lockout_cycles, shd);
    wait_tenths(50);
    pd = 1'b0;
    check_wake_up($sformatf("wake-up %0d/%0d/%0d/%0d", fast_cycles, settle_cycles, lockout_cycles, shd));
    wait_phase(ARMED);
  endtask

  task automatic hit_and_recover();
    wait_phase(ARMED);
    disc_pulse(random_between(100, 300), 0);
    wait_phase(ARMED);
  endtask

  // A comparator edge shorter than a clock, between two edges and across one
  task automatic short_pulses();
    wait_phase(ARMED);
    wait_tenths(12);
    disc_pulse(35, 200);
    wait_phase(ARMED);
    @(posedge clk);
    #9.837;
    disc_pulse(4, 0);
    wait_phase(ARMED);
  endtask

  task automatic disc_across_settle_end();
    pd = 1'b1;
    wait_tenths(50);
    pd = 1'b0;
    wait_phase(SETTLE);
    wait_cycles(at_least_one(cfg_settle) > 3 ? at_least_one(cfg_settle) - 3 : 0);
    disc_pulse(random_between(50, 400), 0);
    wait_phase(ARMED);
  endtask

  task automatic disc_across_lockout_end();
    wait_phase(ARMED);
    disc_pulse(150, 0);
    wait_phase(LOCKOUT);
    wait_cycles(at_least_one(cfg_lockout) > 2 ? at_least_one(cfg_lockout) - 2 : 0);
    disc_pulse(random_between(50, 300), 0);
    wait_phase(ARMED);
  endtask

  // DISC seen in REARM must end in FIRED with GATE low until LOCKOUT. The
  // pulse starts 0.463 ns before a clock edge, so that even a short one is
  // sampled.
  task automatic disc_in_rearm(int rearm_cycle, int high_tenths);
    int gate_cycles, elapsed;

    wait_phase(ARMED);
    disc_pulse(150, 0);
    wait_phase(REARM);
    wait_cycles(rearm_cycle);
    wait_tenths(85);
    gate_cycles = 0;
    fork
      disc_pulse(high_tenths, 0);
      for (elapsed = 0;
           elapsed < StateLimit && (elapsed <= SyncStages + RearmCycles || phase == FIRED);
           elapsed++) begin
        wait_cycles(1);
        gate_cycles += gate;
      end
    join
    expect_equal($sformatf("GATE cycles with DISC high from REARM cycle %0d", rearm_cycle),
                 gate_cycles, 0);
    wait_phase(ARMED);
  endtask

  // A comparator stuck high: GATE falls after the FIRED time-out
  task automatic stuck_comparator();
    int gate_cycles, elapsed;

    wait_phase(ARMED);
    disc = 1'b1;
    gate_cycles = 0;
    for (elapsed = 0; elapsed < TimeoutCycles + 50; elapsed++) begin
      wait_cycles(1);
      gate_cycles += gate;
    end
    disc = 1'b0;
    expect_equal("GATE cycles with DISC stuck high", gate_cycles, SyncStages + TimeoutCycles);
    wait_phase(ARMED);
  endtask

  task automatic directed_cases();
    hit_and_recover();
    short_pulses();
    disc_across_lockout_end();
    disc_in_rearm(0, 8);
    disc_in_rearm(1, 150);
    disc_in_rearm(0, 1500);
    stuck_comparator();
    disc_across_settle_end();
    hit_and_recover();

    wait_tenths(random_between(10, 90));
    power_down_running(20);
    check_wake_up("wake-up after PD with the clock running");
    wait_phase(ARMED);

    power_down_stopped(5000);
    check_wake_up("wake-up after PD with the clock stopped");
    wait_phase(ARMED);

    disc_pulse(100, 0);
    wait_phase(LOCKOUT);
    power_down_stopped(3000);
    check_wake_up("wake-up after PD in LOCKOUT with the clock stopped");
    hit_and_recover();
  endtask

  // --------------------------------------------------------------------------
  // Random phase
  // --------------------------------------------------------------------------

  function automatic int random_length();
    case (random_between(0, 2))
      0:       return random_between(1, 99);
      1:       return random_between(100, 3000);
      default: return random_between(3000, 15000);
    endcase
  endfunction

  function automatic int random_count(int maximum);
    case (random_between(0, 3))
      0:       return 0;
      1:       return maximum;
      default: return random_between(1, maximum < 40 ? maximum : 40);
    endcase
  endfunction

  task automatic random_power_down();
    pd = 1'b1;
    wait_tenths(random_between(1, 99));
    configure(random_count(511), random_count(511), random_count(63), random_between(0, 1));
    if (random_between(0, 1)) begin
      pd = 1'b0;
      wait_tenths(random_between(1, 30));
      power_down_stopped(random_between(10, 3000));
    end else begin
      wait_tenths(random_length());
      pd = 1'b0;
    end
  endtask

  task automatic random_phase(int bound);
    int start;

    start = cycle;
    while (cycle - start < bound) begin
      if (random_between(0, 99) < 3)
        random_power_down();
      else
        disc_pulse(random_length(), random_length());
    end
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    #0.037;
    wait_tenths(200);
    rst_n = 1'b1;
    check_wake_up("wake-up after reset");
    wait_phase(ARMED);
    directed_cases();

    wake_up(0, 0, 0, 1'b0);
    directed_cases();
    wake_up(511, 511, 63, 1'b1);
    directed_cases();
    wake_up(0, 511, 0, 1'b1);
    directed_cases();
    wake_up(511, 0, 63, 1'b0);
    directed_cases();
    wake_up(1, 1, 1, 1'b1);
    directed_cases();

    wake_up(200, 100, 10, 1'b1);
    random_phase(RandomCycles);
    wait_tenths(100);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("cycles = %0d", cycle);
    $display("hits = %0d", hits);
    $display("timeouts = %0d", timeouts);
    $display("spoiled_rearms = %0d", spoiled_rearms);
    $display("settle_pauses = %0d", settle_pauses);
    $display("lockout_pauses = %0d", lockout_pauses);
    $display("sleeps = %0d", sleeps);
    $display("stopped_clock_sleeps = %0d", stopped_clock_sleeps);

    if (checks == 0)
      $fatal(1, "no checks were made");
    if (hits == 0 || timeouts == 0 || spoiled_rearms == 0 || settle_pauses == 0
        || lockout_pauses == 0 || stopped_clock_sleeps == 0)
      $fatal(1, "a case of the stimulus was never reached");
    $finish;
  end

endmodule
