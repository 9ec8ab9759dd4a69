// ============================================================================
// arosh_seq.sv  Hit sequencer of the AROSH channel
// ============================================================================

`timescale 1ns / 1ps

module arosh_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       disc,
  input  logic [8:0] cfg_fast,
  input  logic [8:0] cfg_settle,
  input  logic [5:0] cfg_lockout,
  input  logic       cfg_shd,
  output logic       fast_csa,
  output logic       fast_shaper,
  output logic       shift,
  output logic       gate
);

  // REARM lasts this many cycles, so that a comparator edge caused by the
  // falling SHIFT has passed the synchroniser before GATE can rise.
  localparam int unsigned RearmCycles = 4;

  // A comparator high for this many cycles in FIRED is taken as stuck, and
  // GATE falls so that HIT cannot stay high.
  localparam int unsigned FiredCycles = 100;

  typedef enum logic [2:0] {
    SLEEP    = 3'd0,
    FAST     = 3'd1,
    HANDOVER = 3'd7,
    SETTLE   = 3'd2,
    REARM    = 3'd3,
    ARMED    = 3'd4,
    FIRED    = 3'd5,
    LOCKOUT  = 3'd6
  } state_t;

  state_t     state, state_next;
  logic [8:0] count, count_next;
  logic       gate_next;
  logic       missed, missed_next;

  // Power-down: asserted at once, released through two flip-flops
  logic clear;
  logic pd_meta, pd_sync;

  assign clear = !rst_n || pd;

  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_sync <= pd_meta;
    end
  end

  // Comparator synchroniser
  logic disc_meta, disc_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      disc_meta <= 1'b0;
      disc_sync <= 1'b0;
    end else begin
      disc_meta <= disc;
      disc_sync <= disc_meta;
    end
  end

  // Next state
  // count holds the cycles left in the state; a state ends when it reaches 1
  logic last;

  assign last = (count <= 9'd1);

  always_comb begin
    state_next  = state;
    count_next  = count;
    gate_next   = gate;
    missed_next = missed;

    case (state)
      SLEEP: begin
        state_next = FAST;
        count_next = cfg_fast;
        gate_next  = 1'b0;
      end

      // The shaper's fast servo stays on for half of cfg_fast after the CSA
      // switch opens, so that it absorbs the step of the reset taking over
      // the detector's leakage and the error of the servo's preset.
      FAST: begin
        if (last) begin
          state_next = HANDOVER;
          count_next = {1'd0, cfg_fast[8:1]};
        end else begin
          count_next = count - 9'd1;
        end
      end

      HANDOVER: begin
        if (last) begin
          state_next = SETTLE;
          count_next = cfg_settle;
        end else begin
          count_next = count - 9'd1;
        end
      end

      // Both count only cycles with the comparator low
      SETTLE, LOCKOUT: begin
        if (!disc_sync) begin
          if (last) begin
            state_next  = REARM;
            count_next  = RearmCycles[8:0];
            missed_next = 1'b0;
          end else begin
            count_next = count - 9'd1;
          end
        end
      end

      REARM: begin
        if (disc_sync)
          missed_next = 1'b1;
        if (last) begin
          if (disc_sync || missed) begin
            state_next = FIRED;
            gate_next  = 1'b0;
          end else begin
            state_next = ARMED;
            gate_next  = 1'b1;
          end
        end else begin
          count_next = count - 9'd1;
        end
      end

      ARMED: begin
        if (disc_sync) begin
          state_next = FIRED;
          count_next = FiredCycles[8:0];
        end
      end

      FIRED: begin
        if (!disc_sync) begin
          state_next = LOCKOUT;
          count_next = {3'd0, cfg_lockout};
          gate_next  = 1'b0;
        end else if (last) begin
          gate_next  = 1'b0;
        end else begin
          count_next = count - 9'd1;
        end
      end

      default: begin
        state_next = SLEEP;
        count_next = '0;
        gate_next  = 1'b0;
      end
    endcase

    // Power-down held through its synchroniser
    if (pd_sync) begin
      state_next  = SLEEP;
      count_next  = '0;
      gate_next   = 1'b0;
      missed_next = 1'b0;
    end
  end

  // State and outputs
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      state       <= SLEEP;
      count       <= '0;
      gate        <= 1'b0;
      missed      <= 1'b0;
      fast_csa    <= 1'b0;
      fast_shaper <= 1'b0;
      shift       <= 1'b1;
    end else begin
      state       <= state_next;
      count       <= count_next;
      gate        <= gate_next;
      missed      <= missed_next;
      fast_csa    <= (state_next == FAST);
      fast_shaper <= (state_next == FAST || state_next == HANDOVER);
      shift       <= (state_next == SLEEP || state_next == FAST || state_next == HANDOVER
                      || state_next == SETTLE)
                     || ((state_next == FIRED || state_next == LOCKOUT) && cfg_shd);
    end
  end

endmodule
