`timescale 1ps / 1ps

// Codes that step at the first two controller updates, for the latency bench.
module code_step (
  input  logic       clk,
  output logic [5:0] coarse,
  output logic [7:0] fine_a,
  output logic [7:0] fine_b
);

  int  start_coarse;
  int  start_fine;
  int  first_coarse;
  int  first_fine;
  int  second_coarse;
  int  second_fine;
  real code_delay_ps;
  int  updates = 0;
  logic armed = 1'b0;

  function automatic logic [7:0] thermometer(input int count);
    return 8'((9'd1 << count) - 9'd1);
  endfunction

  task automatic drive(input int coarse_code, input int fine_code);
    coarse = 6'(coarse_code);
    fine_a = thermometer((16 - fine_code + 1) / 2);
    fine_b = thermometer((16 - fine_code) / 2);
  endtask

  initial begin
    if (!$value$plusargs("start_coarse=%d", start_coarse) || !$value$plusargs("start_fine=%d", start_fine)
        || !$value$plusargs("first_coarse=%d", first_coarse) || !$value$plusargs("first_fine=%d", first_fine)
        || !$value$plusargs("second_coarse=%d", second_coarse) || !$value$plusargs("second_fine=%d", second_fine)
        || !$value$plusargs("code_delay_ps=%f", code_delay_ps))
      $fatal(1, "code_step: a code or the code delay is missing");
    if (start_coarse < 0 || start_coarse > 63 || first_coarse < 0 || first_coarse > 63
        || second_coarse < 0 || second_coarse > 63 || start_fine < 0 || start_fine > 16
        || first_fine < 0 || first_fine > 16 || second_fine < 0 || second_fine > 16)
      $fatal(1, "code_step: code out of range");
    drive(start_coarse, start_fine);
  end

  // UPDATES
  // clk_ctl starts high with the dividers at 111, and the shim reports that level as a rising
  // edge at the start, so updates count only after the first falling edge.
  always @(negedge clk) armed <= 1'b1;

  always @(posedge clk) begin
    if (armed) begin
      updates = updates + 1;
      if (updates == 1)
        #(code_delay_ps) drive(first_coarse, first_fine);
      else if (updates == 2)
        #(code_delay_ps) drive(second_coarse, second_fine);
    end
  end

endmodule
