`timescale 1ps / 1ps

module ctrl_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_late,
  output logic [5:0] coarse,
  output logic [7:0] fine_a,
  output logic [7:0] fine_b,
  output logic       lock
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
  dll_ctrl controller (
    .clk         (clk),
    .rst_n       (controller_rst_n),
    .ref_late    (ref_late),
    .standby     (1'b0),
    .reg_we      (1'b0),
    .reg_addr    (3'd0),
    .reg_wdata   (8'd0),
    .reg_rdata   (),
    .coarse      (coarse),
    .fine_a      (fine_a),
    .fine_b      (fine_b),
    .lock        (lock),
    .lost        (),
    .range_error ()
  );

  // PRESET
  int preset_coarse;
  int preset_fine;

  function automatic logic [7:0] thermometer(input int count);
    return 8'((9'd1 << count) - 9'd1);
  endfunction

  // Deposit the preset after reset, while clk is low, so that the next rising
  // edge is already a tracking update. The fill and sweep are skipped.
  initial begin
    if ($value$plusargs("preset_coarse=%d", preset_coarse)) begin
      if (!$value$plusargs("preset_fine=%d", preset_fine))
        preset_fine = 8;
      if (preset_coarse < 0 || preset_coarse > 63 || preset_fine < 0 || preset_fine > 16)
        $fatal(1, "ctrl_cosim: preset out of range (coarse %0d, fine %0d)", preset_coarse, preset_fine);

      @(posedge power_on_n);
      if (controller_rst_n !== 1'b1)
        @(posedge controller_rst_n);
      if (clk !== 1'b0)
        @(negedge clk);

      controller.state            = controller.TRACK;
      controller.fill_done        = 1'b1;
      controller.late_run         = 2'd0;
      controller.coarse           = 6'(preset_coarse);
      controller.fine             = 5'(preset_fine);
      controller.fine_a           = thermometer((16 - preset_fine + 1) / 2);
      controller.fine_b           = thermometer((16 - preset_fine) / 2);
      controller.previous_late    = 1'b0;
      controller.previous_tracked = 1'b0;
      controller.reversal_history = '0;
      controller.lock             = 1'b0;
      $display("ctrl_cosim: preset coarse %0d fine %0d at %0t", preset_coarse, preset_fine, $time);
    end
  end

endmodule
