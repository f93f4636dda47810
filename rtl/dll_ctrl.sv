// Coarse sweep and bang-bang fine tracker for the deskew delay line.
module dll_ctrl (
  input  logic       clk,          // clk_ctl, refd / 8
  input  logic       rst_n,
  input  logic       ref_late,     // 1: leaf early, more delay needed
  input  logic       standby,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [5:0] coarse,
  output logic [7:0] fine_a,
  output logic [7:0] fine_b,
  output logic       lock,
  output logic       lost,
  output logic       range_error
);

  // CONSTANTS
  localparam logic [5:0] COARSE_MAX     = 6'd63;
  localparam logic [4:0] FINE_MAX       = 5'd16;
  localparam logic [4:0] FINE_RESET     = 5'd8;
  localparam int         LOCK_WINDOW    = 16;
  localparam int         LOCK_REVERSALS = 4;

  localparam logic [1:0] FILL    = 2'd0;
  localparam logic [1:0] SWEEP   = 2'd1;
  localparam logic [1:0] CONFIRM = 2'd2;
  localparam logic [1:0] TRACK   = 2'd3;

  // REGISTER MAP
  localparam logic [2:0] ADDR_CARRY_CODES = 3'd4;
  localparam logic [4:0] CARRY_CODES_RESET = 5'd10;   // one coarse step in fine steps at the leaf, tt

  logic [4:0] carry_codes;

  // STATE
  logic [1:0]             state;
  logic                   fill_done;          // second fill update seen
  logic [1:0]             late_run;           // consecutive late samples, saturating
  logic [4:0]             fine;               // 0..16, larger is more delay
  logic                   previous_late;
  logic                   previous_tracked;   // previous decision made in track
  logic [LOCK_WINDOW-2:0] reversal_history;

  logic [1:0]             state_next;
  logic                   fill_done_next;
  logic [1:0]             late_run_next;
  logic [5:0]             coarse_next;
  logic [4:0]             fine_next;
  logic                   reversal;
  logic                   lock_next;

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

  // LOCK DETECTION
  always_comb begin
    int count;

    reversal = (state == TRACK) && previous_tracked && (ref_late != previous_late);
    count = int'(reversal);
    for (int i = 0; i < LOCK_WINDOW - 1; i++)
      count += int'(reversal_history[i]);
    lock_next = lock || (count >= LOCK_REVERSALS);
  end

  // SEQUENCER AND TRACKER
  always_comb begin
    state_next     = state;
    fill_done_next = fill_done;
    late_run_next  = late_run;
    coarse_next    = coarse;
    fine_next      = fine;

    case (state)
      FILL: begin
        fill_done_next = 1'b1;
        if (fill_done)
          state_next = SWEEP;
      end

      // Coarse steps up on every update. An early sample after two late ones
      // holds the code so that a second sample can confirm the transition.
      SWEEP: begin
        if (!ref_late && late_run == 2'd2) begin
          state_next = CONFIRM;
        end else begin
          if (coarse != COARSE_MAX)
            coarse_next = coarse + 6'd1;
          late_run_next = ref_late ? ((late_run == 2'd2) ? 2'd2 : late_run + 2'd1) : 2'd0;
        end
      end

      // A late sample at the held code resumes the sweep with the late run
      // kept, so that the next early sample is held again.
      CONFIRM: begin
        if (!ref_late) begin
          state_next = TRACK;
        end else begin
          state_next = SWEEP;
          if (coarse != COARSE_MAX)
            coarse_next = coarse + 6'd1;
        end
      end

      TRACK: begin
        if (ref_late) begin
          if (fine != FINE_MAX) begin
            fine_next = fine + 5'd1;
          end else if (coarse != COARSE_MAX) begin
            coarse_next = coarse + 6'd1;
            fine_next   = FINE_MAX - carry_codes;
          end
        end else begin
          if (fine != 5'd0) begin
            fine_next = fine - 5'd1;
          end else if (coarse != 6'd0) begin
            coarse_next = coarse - 6'd1;
            fine_next   = carry_codes;
          end
        end
      end
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= FILL;
      fill_done        <= 1'b0;
      late_run         <= 2'd0;
      coarse           <= 6'd0;
      fine             <= FINE_RESET;
      fine_a           <= thermometer(sections_a(FINE_RESET));
      fine_b           <= thermometer(sections_b(FINE_RESET));
      previous_late    <= 1'b0;
      previous_tracked <= 1'b0;
      reversal_history <= '0;
      lock             <= 1'b0;
    end else begin
      state            <= state_next;
      fill_done        <= fill_done_next;
      late_run         <= late_run_next;
      coarse           <= coarse_next;
      fine             <= fine_next;
      fine_a           <= thermometer(sections_a(fine_next));
      fine_b           <= thermometer(sections_b(fine_next));
      previous_late    <= ref_late;
      previous_tracked <= (state == TRACK);
      reversal_history <= {reversal_history[LOCK_WINDOW-3:0], reversal};
      lock             <= lock_next;
    end
  end

  // CARRY_CODES
  // Values outside 1 to 16 are ignored, so a carry always lands inside the fine range.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      carry_codes <= CARRY_CODES_RESET;
    else if (reg_we && reg_addr == ADDR_CARRY_CODES && reg_wdata != 8'd0 && reg_wdata <= 8'(FINE_MAX))
      carry_codes <= reg_wdata[4:0];
  end

  assign reg_rdata = (reg_addr == ADDR_CARRY_CODES) ? {3'd0, carry_codes} : 8'd0;

  // IDLE OUTPUTS
  assign lost        = 1'b0;
  assign range_error = 1'b0;

endmodule
