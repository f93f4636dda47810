// Start-up sequencer, bang-bang tracker and register block of the deskew DLL.
module dll_ctrl (
  input  logic       clk,          // clk_ctl, refd / 8
  input  logic       rst_n,
  input  logic       ref_late,     // 1: leaf early, more delay needed
  input  logic       standby,      // asynchronous
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [5:0] coarse,
  output logic [7:0] fine_a,
  output logic [7:0] fine_b,
  output logic       lock,
  output logic       lost,
  output logic       range_error,
  output logic       line_on       // line gate enable
);

  // CONSTANTS
  localparam logic [5:0] COARSE_MAX     = 6'd63;
  localparam logic [4:0] FINE_MAX       = 5'd16;
  localparam logic [4:0] FINE_RESET     = 5'd8;
  localparam int         LOCK_WINDOW    = 16;
  localparam int         LOCK_REVERSALS = 4;
  localparam logic [3:0] LOSS_RUN       = 4'd8;
  localparam logic [1:0] WAIT_UPDATES   = 2'd2;

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] FILL    = 4'd1;
  localparam logic [3:0] SWEEP   = 4'd2;
  localparam logic [3:0] CONFIRM = 4'd3;
  localparam logic [3:0] TRACK   = 4'd4;
  localparam logic [3:0] STANDBY = 4'd5;
  localparam logic [3:0] WAIT    = 4'd6;
  localparam logic [3:0] WALK    = 4'd7;
  localparam logic [3:0] MANUAL  = 4'd8;
  localparam logic [3:0] HALT    = 4'd9;

  // REGISTER MAP
  localparam logic [2:0] ADDR_CTRL        = 3'd0;
  localparam logic [2:0] ADDR_STATUS      = 3'd1;
  localparam logic [2:0] ADDR_COARSE      = 3'd2;
  localparam logic [2:0] ADDR_FINE        = 3'd3;
  localparam logic [2:0] ADDR_CARRY_CODES = 3'd4;
  localparam logic [2:0] ADDR_RUN_LENGTH  = 3'd5;
  localparam logic [2:0] ADDR_MIN_COARSE  = 3'd6;

  localparam logic [4:0] CARRY_CODES_RESET = 5'd9;    // one coarse step in fine steps at the leaf, tt
  localparam logic [3:0] RUN_LENGTH_RESET  = 4'd4;

  // RESET AND STANDBY SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_n;              // asserts with rst_n, releases on the second clk edge
  logic [1:0] standby_sync;
  logic       standby_synced;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      standby_sync <= 2'b00;
    else
      standby_sync <= {standby_sync[0], standby};

  assign standby_synced = standby_sync[1];

  // REGISTERS
  logic       enable;
  logic       restart_request;
  logic       standby_register;
  logic       manual;
  logic [5:0] manual_coarse;
  logic [4:0] manual_fine;
  logic [4:0] carry_codes;
  logic [3:0] run_length;
  logic [5:0] min_coarse;

  logic       write_ctrl;
  logic       restart_taken;

  assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable           <= 1'b0;
      standby_register <= 1'b0;
      manual           <= 1'b0;
      manual_coarse    <= 6'd0;
      manual_fine      <= FINE_RESET;
      carry_codes      <= CARRY_CODES_RESET;
      run_length       <= RUN_LENGTH_RESET;
      min_coarse       <= 6'd0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable           <= reg_wdata[0];
          standby_register <= reg_wdata[2];
          manual           <= reg_wdata[3];
        end
        ADDR_COARSE:
          if (reg_wdata <= 8'(COARSE_MAX))
            manual_coarse <= reg_wdata[5:0];
        ADDR_FINE:
          if (reg_wdata <= 8'(FINE_MAX))
            manual_fine <= reg_wdata[4:0];
        ADDR_CARRY_CODES:
          if (reg_wdata != 8'd0 && reg_wdata <= 8'(FINE_MAX))
            carry_codes <= reg_wdata[4:0];
        ADDR_RUN_LENGTH:
          if (reg_wdata != 8'd0 && reg_wdata <= 8'd15)
            run_length <= reg_wdata[3:0];
        ADDR_MIN_COARSE:
          if (reg_wdata <= 8'(COARSE_MAX))
            min_coarse <= reg_wdata[5:0];
        default: ;
      endcase
    end
  end

  // A request written at an edge is taken at a later edge, never the same one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      restart_request <= 1'b0;
    else if (write_ctrl && reg_wdata[1])
      restart_request <= 1'b1;
    else if (restart_taken)
      restart_request <= 1'b0;

  // STATE
  logic [3:0]             state;
  logic [3:0]             resume;             // state left for standby
  logic                   fill_done;
  logic [1:0]             late_run;           // consecutive late samples in the sweep, saturating
  logic [4:0]             fine;               // 0..16, larger is more delay
  logic                   previous_late;
  logic                   previous_tracked;
  logic [LOCK_WINDOW-2:0] history;            // reversals of the last 15 updates
  logic [3:0]             agreeing;           // equal decisions in a row while tracking
  logic                   armed;              // acceleration
  logic [1:0]             wait_left;
  logic                   code_reset;

  // NEXT VALUES MOVED BY THE DECISION
  typedef struct packed {
    logic [3:0]             state;
    logic [1:0]             late_run;
    logic [5:0]             coarse;
    logic [4:0]             fine;
    logic [7:0]             fine_a;
    logic [7:0]             fine_b;
    logic [LOCK_WINDOW-2:0] history;
    logic [3:0]             agreeing;
    logic                   armed;
    logic                   lock;
    logic                   lost;
    logic                   range_error;
  } decided_values;

  decided_values          values;
  decided_values [1:0]    outcome;            // indexed by the decision
  decided_values          decided;

  logic                   decision;
  logic [3:0]             state_next;
  logic [3:0]             resume_next;
  logic                   fill_done_next;
  logic [1:0]             late_run_next;
  logic [5:0]             coarse_next;
  logic [4:0]             fine_next;
  logic [4:0]             fine_code;
  logic [LOCK_WINDOW-2:0] history_next;
  logic [3:0]             agreeing_now;
  logic                   armed_next;
  logic [1:0]             wait_left_next;
  logic                   lock_next;
  logic                   lost_set;
  logic                   lost_cleared;
  logic                   range_error_next;
  logic                   line_on_next;

  logic                   standby_request;
  logic                   tracking;
  logic                   reversal;
  logic                   loss;
  logic                   armed_now;
  logic                   reversal_counted;
  logic [LOCK_WINDOW-3:0] history_shifted;
  int                     reversals;

  // FINE CODE TO SECTION ENABLES
  function automatic logic [7:0] thermometer(input logic [3:0] count);
    return 8'((9'd1 << count) - 9'd1);
  endfunction

  function automatic logic [3:0] sections_a(input logic [4:0] code);
    logic [4:0] enabled;
    enabled = FINE_MAX - code;
    return 4'((enabled + 5'd1) >> 1);
  endfunction

  function automatic logic [3:0] sections_b(input logic [4:0] code);
    logic [4:0] enabled;
    enabled = FINE_MAX - code;
    return 4'(enabled >> 1);
  endfunction

  assign standby_request = standby_synced || standby_register;
  assign tracking        = state == TRACK;
  assign history_shifted = history[LOCK_WINDOW-3:0];
  assign lost_cleared    = reg_we && reg_addr == ADDR_STATUS && reg_wdata[5];

  // SEQUENCER AND TRACKER
  // ref_late changes only 0.62 ns before clk, so every next value is worked out here for both
  // decisions from registered state, and ref_late picks one of the two in the last cell before
  // the flops. The decision moves no mode, so both passes agree on resume_next, fill_done_next,
  // wait_left_next, line_on_next and restart_taken.
  always_comb
    for (int pass = 0; pass < 2; pass++) begin
      decision = 1'(pass);

      // Decisions
      reversal     = tracking && previous_tracked && (decision != previous_late);
      agreeing_now = (tracking && previous_tracked && !reversal)
                     ? ((agreeing == 4'd15) ? 4'd15 : agreeing + 4'd1) : 4'd1;
      loss         = lock && agreeing_now >= LOSS_RUN;
      reversals    = int'(reversal) + $countones(history);

      state_next       = state;
      resume_next      = resume;
      fill_done_next   = fill_done;
      late_run_next    = late_run;
      coarse_next      = coarse;
      fine_next        = fine;
      armed_next       = armed;
      armed_now        = armed;
      wait_left_next   = wait_left;
      lock_next        = lock;
      lost_set         = 1'b0;
      range_error_next = range_error;
      restart_taken    = 1'b0;
      reversal_counted = 1'b0;
      history_next     = history;

      // Standby holds the codes and ignores the detector in every state.
      if (standby_request && state != STANDBY && state != WAIT) begin
        state_next   = STANDBY;
        resume_next  = state;
        lock_next    = 1'b0;
        history_next = '0;

      end else if (state == STANDBY) begin
        if (restart_request) begin
          resume_next   = WALK;
          restart_taken = 1'b1;
        end
        if (!standby_request) begin
          state_next     = WAIT;
          wait_left_next = WAIT_UPDATES;
          armed_next     = (restart_request ? WALK : resume) == TRACK;
        end

      end else if (state == WAIT) begin
        if (restart_request) begin
          resume_next   = WALK;
          restart_taken = 1'b1;
        end
        if (standby_request) begin
          state_next = STANDBY;
          lock_next  = 1'b0;
        end else begin
          wait_left_next = wait_left - 2'd1;
          if (wait_left == 2'd1)
            state_next = restart_request ? WALK : resume;
        end

      // Mode changes move no code in their own update.
      end else if (manual != (state == MANUAL) || restart_request
                   || (!enable && state != IDLE && state != WALK && state != MANUAL)) begin
        state_next    = (manual && state != MANUAL) ? MANUAL : WALK;
        lock_next     = 1'b0;
        history_next  = '0;
        armed_next    = 1'b0;
        late_run_next = 2'd0;
        if (manual == (state == MANUAL) && restart_request) begin
          restart_taken    = 1'b1;
          range_error_next = 1'b0;
        end

      end else begin
        case (state)
          IDLE:
            if (enable) begin
              state_next     = FILL;
              fill_done_next = 1'b0;
            end

          FILL: begin
            fill_done_next = 1'b1;
            if (fill_done) begin
              state_next    = SWEEP;
              late_run_next = 2'd0;
            end
          end

          // Coarse steps up on every update. An early sample after two late ones
          // holds the code so that a second sample can confirm the transition.
          SWEEP:
            if (!decision && late_run == 2'd2 && coarse >= min_coarse) begin
              state_next = CONFIRM;
            end else if (coarse == COARSE_MAX) begin
              range_error_next = 1'b1;
              state_next       = HALT;
            end else begin
              coarse_next   = coarse + 6'd1;
              late_run_next = decision ? ((late_run == 2'd2) ? 2'd2 : late_run + 2'd1) : 2'd0;
            end

          // A late sample at the held code resumes the sweep with the late run
          // kept, so that the next early sample is held again.
          CONFIRM:
            if (!decision) begin
              state_next = TRACK;
              armed_next = 1'b0;
            end else if (coarse == COARSE_MAX) begin
              range_error_next = 1'b1;
              state_next       = HALT;
            end else begin
              state_next  = SWEEP;
              coarse_next = coarse + 6'd1;
            end

          TRACK: begin
            if (loss) begin
              lock_next = 1'b0;
              lost_set  = 1'b1;
              armed_now = 1'b1;
            end else begin
              lock_next        = lock || reversals >= LOCK_REVERSALS;
              armed_now        = armed && !reversal;
              reversal_counted = reversal;
            end
            armed_next = armed_now;

            // An accelerated step that would leave the coarse range falls back
            // to a fine step.
            if (armed_now && agreeing_now > run_length
                && (decision ? coarse != COARSE_MAX : coarse != 6'd0)) begin
              coarse_next = decision ? coarse + 6'd1 : coarse - 6'd1;
            end else if (decision) begin
              if (fine != FINE_MAX) begin
                fine_next = fine + 5'd1;
              end else if (coarse != COARSE_MAX) begin
                coarse_next = coarse + 6'd1;
                fine_next   = FINE_MAX - carry_codes;
              end else begin
                range_error_next = 1'b1;
                lock_next        = 1'b0;
                state_next       = HALT;
              end
            end else begin
              if (fine != 5'd0) begin
                fine_next = fine - 5'd1;
              end else if (coarse != 6'd0) begin
                coarse_next = coarse - 6'd1;
                fine_next   = carry_codes;
              end else begin
                range_error_next = 1'b1;
                lock_next        = 1'b0;
                state_next       = HALT;
              end
            end

            history_next = loss ? '0 : {history_shifted, reversal_counted};
          end

          // Restart, disable and the end of manual control walk the coarse code
          // down one step an update; the sweep starts only from 0.
          WALK:
            if (coarse != 6'd0) begin
              coarse_next = coarse - 6'd1;
              fine_next   = FINE_RESET;
            end else begin
              fine_next      = FINE_RESET;
              state_next     = enable ? FILL : IDLE;
              fill_done_next = 1'b0;
              late_run_next  = 2'd0;
            end

          MANUAL:
            if (coarse < manual_coarse)
              coarse_next = coarse + 6'd1;
            else if (coarse > manual_coarse)
              coarse_next = coarse - 6'd1;
            else
              fine_next = manual_fine;

          default: ;                 // HALT holds until restart, manual or reset
        endcase
      end

      line_on_next = state_next != STANDBY;

      // Code reset
      fine_code = code_reset ? FINE_RESET : fine_next;

      values.state       = state_next;
      values.late_run    = late_run_next;
      values.coarse      = code_reset ? 6'd0 : coarse_next;
      values.fine        = fine_code;
      values.fine_a      = thermometer(sections_a(fine_code));
      values.fine_b      = thermometer(sections_b(fine_code));
      values.history     = history_next;
      values.agreeing    = agreeing_now;
      values.armed       = armed_next;
      values.lock        = lock_next;
      values.lost        = lost_set || (lost && !lost_cleared);
      values.range_error = range_error_next;
      outcome[pass]      = values;
    end

  // DECISION SELECT
  decision_select #(.WIDTH($bits(decided_values))) select (
    .late              (ref_late),
    .if_late_inverted  (~outcome[1]),
    .if_early_inverted (~outcome[0]),
    .chosen            (decided)
  );

  // STATE REGISTERS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= IDLE;
      resume           <= IDLE;
      fill_done        <= 1'b0;
      late_run         <= 2'd0;
      previous_late    <= 1'b0;
      previous_tracked <= 1'b0;
      history          <= '0;
      agreeing         <= 4'd1;
      armed            <= 1'b0;
      wait_left        <= 2'd0;
      lock             <= 1'b0;
      lost             <= 1'b0;
      range_error      <= 1'b0;
      line_on          <= 1'b0;
    end else begin
      state            <= decided.state;
      resume           <= resume_next;
      fill_done        <= fill_done_next;
      late_run         <= decided.late_run;
      previous_late    <= ref_late;
      previous_tracked <= tracking;
      history          <= decided.history;
      agreeing         <= decided.agreeing;
      armed            <= decided.armed;
      wait_left        <= wait_left_next;
      lock             <= decided.lock;
      lost             <= decided.lost;
      range_error      <= decided.range_error;
      line_on          <= line_on_next;
    end
  end

  // CODE REGISTERS
  // Reset moves the codes at the second clk edge after rst_n, never at rst_n
  // itself. line_on has closed the line gate a whole update earlier, so the
  // line has drained and the mux never switches under a running tap.
  always_ff @(posedge clk)
    code_reset <= !reset_n;

  always_ff @(posedge clk) begin
    coarse <= decided.coarse;
    fine   <= decided.fine;
    fine_a <= decided.fine_a;
    fine_b <= decided.fine_b;
  end

  // READ BACK
  always_comb
    case (reg_addr)
      ADDR_CTRL:        reg_rdata = {4'd0, manual, standby_register, 1'b0, enable};
      ADDR_STATUS:      reg_rdata = {armed, range_error, lost, lock, state};
      ADDR_COARSE:      reg_rdata = {2'd0, coarse};
      ADDR_FINE:        reg_rdata = {3'd0, fine};
      ADDR_CARRY_CODES: reg_rdata = {3'd0, carry_codes};
      ADDR_RUN_LENGTH:  reg_rdata = {4'd0, run_length};
      ADDR_MIN_COARSE:  reg_rdata = {2'd0, min_coarse};
      default:          reg_rdata = 8'd0;
    endcase

endmodule

// Synthesis keeps this block whole, so that ref_late stays in the cell before each flop.
(* keep_hierarchy *)
module decision_select #(
  parameter int WIDTH = 1
) (
  input  logic             late,
  input  logic [WIDTH-1:0] if_late_inverted,
  input  logic [WIDTH-1:0] if_early_inverted,
  output logic [WIDTH-1:0] chosen
);

  // Both values come in inverted, so that the select maps to the kit's inverting mux, whose
  // select is twice as fast as the plain mux's at the slow Liberty.
  assign chosen = ~(late ? if_late_inverted : if_early_inverted);

endmodule
