`timescale 1ps / 1ps

module ctrl_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_late,
  input  logic       standby,
  output logic [5:0] coarse,
  output logic [7:0] fine_a,
  output logic [7:0] fine_b,
  output logic       lock,
  output logic       line_on
);

  // POWER-ON RESET
  // ivlng sets the inputs to 0 before any process waits on them, so a deck
  // that holds rst_n low from time 0 gives no falling edge. A pulse at 1 ps
  // resets the controller whatever the deck does.
  logic power_on_n = 1'b1;
  logic controller_rst_n;

  initial begin
    #1 power_on_n = 1'b0;
    #1 power_on_n = 1'b1;
  end

  assign controller_rst_n = rst_n & power_on_n;

  // CONTROLLER
  logic [5:0] coarse_q;
  logic [7:0] fine_a_q;
  logic [7:0] fine_b_q;
  logic       lock_q;
  logic       line_on_q;

  dll_ctrl controller (
    .clk         (clk),
    .rst_n       (controller_rst_n),
    .ref_late    (ref_late),
    .standby     (standby),
    .reg_we      (1'b0),
    .reg_addr    (3'd0),
    .reg_wdata   (8'd0),
    .reg_rdata   (),
    .coarse      (coarse_q),
    .fine_a      (fine_a_q),
    .fine_b      (fine_b_q),
    .lock        (lock_q),
    .lost        (),
    .range_error (),
    .line_on     (line_on_q)
  );

  // CLOCK TREE AND CLOCK TO Q
  // The synthesised controller moves its codes this long after clk_ctl rises;
  // the bench sets it by corner from the kit's Liberty. The outputs follow the
  // controller only once the preset is in, so the deck starts at the preset.
  real  code_delay_ps = 1.0;
  logic following = 1'b0;

  initial
    if ($value$plusargs("code_delay_ps=%f", code_delay_ps) && code_delay_ps < 1.0)
      $fatal(1, "ctrl_cosim: code_delay_ps %f below 1 ps", code_delay_ps);

  always @(coarse_q or following) if (following) coarse <= #(code_delay_ps) coarse_q;
  always @(fine_a_q or following) if (following) fine_a <= #(code_delay_ps) fine_a_q;
  always @(fine_b_q or following) if (following) fine_b <= #(code_delay_ps) fine_b_q;
  always @(lock_q or following)   if (following) lock   <= #(code_delay_ps) lock_q;
  always @(line_on_q or following) if (following) line_on <= #(code_delay_ps) line_on_q;

  // PRESET
  int preset_coarse;
  int preset_fine;

  function automatic logic [7:0] thermometer(input int count);
    return 8'((9'd1 << count) - 9'd1);
  endfunction

  // The preset is on the outputs from time 0 and goes into the controller right
  // after the power-on reset, before any clock edge, so the first rising edge is
  // already a tracking update. Fill and sweep are skipped.
  initial begin
    if ($value$plusargs("preset_coarse=%d", preset_coarse)) begin
      if (!$value$plusargs("preset_fine=%d", preset_fine))
        preset_fine = 8;
      if (preset_coarse < 0 || preset_coarse > 63 || preset_fine < 0 || preset_fine > 16)
        $fatal(1, "ctrl_cosim: preset out of range (coarse %0d, fine %0d)", preset_coarse, preset_fine);
      coarse = 6'(preset_coarse);
      fine_a = thermometer((16 - preset_fine + 1) / 2);
      fine_b = thermometer((16 - preset_fine) / 2);
      lock   = 1'b0;
      line_on = 1'b1;

      @(posedge power_on_n);
      #1;
      controller.reset_sync       = 2'b11;
      controller.code_reset       = 1'b0;
      controller.enable           = 1'b1;
      controller.line_on          = 1'b1;
      controller.state            = controller.TRACK;
      controller.fill_done        = 1'b1;
      controller.late_run         = 2'd0;
      controller.coarse           = 6'(preset_coarse);
      controller.fine             = 5'(preset_fine);
      controller.fine_a           = fine_a;
      controller.fine_b           = fine_b;
      controller.previous_late    = 1'b0;
      controller.previous_tracked = 1'b0;
      controller.history          = '0;
      controller.agreeing         = 4'd1;
      controller.armed            = 1'b0;
      controller.lock             = 1'b0;
      $display("ctrl_cosim: preset coarse %0d fine %0d at %0t", preset_coarse, preset_fine, $time);
    end
    following = 1'b1;
  end

endmodule
