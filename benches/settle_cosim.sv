`timescale 1ps / 1fs

// Behavioural delay line, dividers and capture around dll_ctrl, for the settling run.
module settle_cosim (
  input  logic refd,
  input  logic decision,
  output logic line_out,
  output logic lock
);

  // LINE TABLE
  // Both files sit in the run folder, since ngspice cannot pass a file name in sim_args.
  // ref_src edge to line_out event in ps at coarse 0, fine 0, then the 64 coarse
  // and 17 fine table entries, cumulative from 0.
  real base_ps;
  real coarse_ps [0:63];
  real fine_ps [0:16];
  real period_ps;
  real first_edge_ps;
  string table_name = "line_table.txt";
  string trace_name = "settle_trace.txt";
  int table_file;
  int trace_file;

  initial begin
    if (!$value$plusargs("period_ps=%f", period_ps) || !$value$plusargs("first_edge_ps=%f", first_edge_ps))
      $fatal(1, "settle_cosim: no +period_ps or +first_edge_ps");
    table_file = $fopen(table_name, "r");
    if (table_file == 0)
      $fatal(1, "settle_cosim: cannot open %s", table_name);
    if ($fscanf(table_file, "%f", base_ps) != 1)
      $fatal(1, "settle_cosim: %s has no base delay", table_name);
    for (int k = 0; k < 64; k++)
      if ($fscanf(table_file, "%f", coarse_ps[k]) != 1)
        $fatal(1, "settle_cosim: %s ends in the coarse table", table_name);
    for (int k = 0; k < 17; k++)
      if ($fscanf(table_file, "%f", fine_ps[k]) != 1)
        $fatal(1, "settle_cosim: %s ends in the fine table", table_name);
    $fclose(table_file);
    trace_file = $fopen(trace_name, "w");
    if (trace_file == 0)
      $fatal(1, "settle_cosim: cannot write %s", trace_name);
  end

  // DIVIDERS AND CAPTURE
  // The ripple divider counts down; clk_ctl is its top bit. The decision is
  // registered on refd's falling edge in the eighth cycle, and the load request
  // is high from the falling edge of cycle 2 to that of cycle 4, as in capture.
  logic [2:0] count = 3'b111;
  logic       clk_ctl;
  logic       ref_late = 1'b0;
  logic       load = 1'b0;

  assign clk_ctl = count[2];

  always @(posedge refd) count <= count - 3'd1;

  always @(negedge refd) begin
    if (count == 3'b000)
      ref_late <= decision;
    load <= count[2] & ~count[1];
  end

  // CONTROLLER
  logic [5:0] coarse;
  logic [7:0] fine_a;
  logic [7:0] fine_b;

  ctrl_cosim controller (
    .clk      (clk_ctl),
    .rst_n    (1'b1),
    .ref_late (ref_late),
    .standby  (1'b0),
    .coarse   (coarse),
    .fine_a   (fine_a),
    .fine_b   (fine_b),
    .lock     (lock),
    .line_on  ()
  );

  function automatic int fine_code(input logic [7:0] a, input logic [7:0] b);
    return 16 - $countones(a) - $countones(b);
  endfunction

  // One line an update: its time, the decision it took, the codes and lock it set.
  always @(posedge clk_ctl) begin
    #2;
    $fdisplay(trace_file, "update %0.3f %0d %0d %0d %0d", $realtime, ref_late, controller.coarse_q,
              fine_code(controller.fine_a_q, controller.fine_b_q), controller.lock_q);
  end

  // LINE
  // Output edges leave in order, each at its reference edge plus the delay in
  // force. The mux samples load on a rising output edge and changes tap after
  // the falling one, so the next rising edge is the first at the new codes.
  int   line_coarse;
  int   line_fine;
  real  delay_ps;
  int   edge_index = 0;
  logic loading = 1'b0;
  real  target_ps;

  initial begin
    line_out = 1'b0;
    #1;
    line_coarse = coarse;
    line_fine = fine_code(fine_a, fine_b);
    delay_ps = base_ps + coarse_ps[line_coarse] + fine_ps[line_fine];
    $fdisplay(trace_file, "line %0.3f %0d %0d", $realtime, line_coarse, line_fine);

    forever begin
      target_ps = first_edge_ps + edge_index * period_ps / 2.0 + delay_ps;
      if (target_ps > $realtime)
        #(target_ps - $realtime);
      begin
        line_out = (edge_index % 2 == 0);
        if (line_out) begin
          loading = load;
        end else if (loading) begin
          loading = 1'b0;
          if (coarse != line_coarse || fine_code(fine_a, fine_b) != line_fine) begin
            line_coarse = coarse;
            line_fine = fine_code(fine_a, fine_b);
            delay_ps = base_ps + coarse_ps[line_coarse] + fine_ps[line_fine];
            $fdisplay(trace_file, "line %0.3f %0d %0d", $realtime, line_coarse, line_fine);
          end
        end
        edge_index = edge_index + 1;
      end
    end
  end

endmodule
