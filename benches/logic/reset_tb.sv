// Self-test reset test
`timescale 1ns/1ps

module reset_tb;

  localparam int CASES = 5;
  localparam int RUN_CYCLES = 2400;

  logic             base_clk = 1'b0;
  logic             toggle = 1'b0;
  logic [CASES-1:0] clock_on = '0;
  logic [CASES-1:0] rst_n = '1;
  logic [CASES-1:0] start = '0;
  logic [CASES-1:0] toggling = '0;
  logic [CASES-1:0] clk;
  logic [CASES-1:0] det;
  logic [CASES-1:0] pixel_out;
  logic [CASES-1:0] fire;
  logic [CASES-1:0] done;
  logic [CASES-1:0] pass;
  logic [6:0]       count [CASES];
  int               unknown = 0;
  bit               finished = 1'b1;

  always #5 base_clk = ~base_clk;

  // Toggle det at a period unrelated to the clock
  always #3.3 toggle = ~toggle;

  // One self-test and pixel for each case, so that each starts from power-up
  // The cases take the hold-off codes in turn.
  for (genvar i = 0; i < CASES; i++) begin : cases
    assign clk[i] = base_clk & clock_on[i];
    assign det[i] = toggling[i] ? toggle : pixel_out[i];

    self_test logic_under_test (
      .clk(clk[i]), .rst_n(rst_n[i]), .start(start[i]), .det(det[i]), .code(2'(i % 4)),
      .fire(fire[i]), .count(count[i]), .done(done[i]), .pass(pass[i]));

    pixel_model pixel (
      .photon(1'b0), .fire(fire[i]), .code(2'(i % 4)), .out(pixel_out[i]), .busy());
  end

  // Count output bits that are unknown
  task automatic check(input string name, input int index, input string when);
    int bits;
    bits = 0;
    if ($isunknown(fire[index])) bits++;
    if ($isunknown(done[index])) bits++;
    if ($isunknown(pass[index])) bits++;
    for (int b = 0; b < 7; b++) if ($isunknown(count[index][b])) bits++;
    $display("reset: %s, %s: fire %b, count %0d, done %b, pass %b, %0d unknown",
             name, when, fire[index], count[index], done[index], pass[index], bits);
    unknown += bits;
  endtask

  // Run 100 windows after the reset
  task automatic run_after_reset(input string name, input int index);
    int cycles;
    @(negedge base_clk) start[index] = 1'b1;
    repeat (2) @(negedge base_clk);
    start[index] = 1'b0;
    cycles = 0;
    while (done[index] !== 1'b1 && cycles < RUN_CYCLES) begin
      @(negedge base_clk);
      cycles++;
    end
    if (done[index] !== 1'b1) begin
      $display("reset: %s, the run after reset did not finish", name);
      finished = 1'b0;
    end
    check(name, index, "after a run");
  endtask

  // Reset with the clock running and every input held
  task automatic held_inputs();
    $display("reset: running held_inputs");
    clock_on[0] = 1'b1;
    #1 rst_n[0] = 1'b0;
    repeat (2) @(negedge base_clk);
    check("held_inputs", 0, "in reset");
    repeat (2) @(negedge base_clk);
    rst_n[0] = 1'b1;
    repeat (5) @(negedge base_clk);
    check("held_inputs", 0, "after reset");
    run_after_reset("held_inputs", 0);
  endtask

  // Reset while det toggles
  task automatic det_toggling();
    $display("reset: running det_toggling");
    clock_on[1] = 1'b1;
    toggling[1] = 1'b1;
    #1 rst_n[1] = 1'b0;
    repeat (4) @(negedge base_clk);
    check("det_toggling", 1, "in reset");
    rst_n[1] = 1'b1;
    repeat (5) @(negedge base_clk);
    check("det_toggling", 1, "after reset");
    toggling[1] = 1'b0;
    run_after_reset("det_toggling", 1);
  endtask

  // Reset with the clock stopped, as at power-up
  task automatic clock_stopped();
    $display("reset: running clock_stopped");
    toggling[2] = 1'b1;
    #1 rst_n[2] = 1'b0;
    #40 check("clock_stopped", 2, "in reset");
    rst_n[2] = 1'b1;
    #40 check("clock_stopped", 2, "after reset, clock still stopped");
    @(negedge base_clk) clock_on[2] = 1'b1;
    repeat (5) @(negedge base_clk);
    check("clock_stopped", 2, "after the clock starts");
    toggling[2] = 1'b0;
    run_after_reset("clock_stopped", 2);
  endtask

  // Start held high through the reset
  task automatic start_high();
    $display("reset: running start_high");
    clock_on[3] = 1'b1;
    start[3] = 1'b1;
    #1 rst_n[3] = 1'b0;
    repeat (4) @(negedge base_clk);
    check("start_high", 3, "in reset");
    rst_n[3] = 1'b1;
    repeat (5) @(negedge base_clk);
    check("start_high", 3, "after reset");
    start[3] = 1'b0;
    run_after_reset("start_high", 3);
  endtask

  // Reset halfway through a run, off the clock edge, while det toggles
  task automatic reset_in_run();
    $display("reset: running reset_in_run");
    clock_on[4] = 1'b1;
    #1 rst_n[4] = 1'b0;
    repeat (3) @(negedge base_clk);
    rst_n[4] = 1'b1;
    repeat (3) @(negedge base_clk);
    @(negedge base_clk) start[4] = 1'b1;
    repeat (2) @(negedge base_clk);
    start[4] = 1'b0;
    repeat (403) @(negedge base_clk);
    toggling[4] = 1'b1;
    #2.3 rst_n[4] = 1'b0;
    repeat (3) @(negedge base_clk);
    check("reset_in_run", 4, "in reset");
    #1.7 rst_n[4] = 1'b1;
    repeat (5) @(negedge base_clk);
    check("reset_in_run", 4, "after reset");
    toggling[4] = 1'b0;
    run_after_reset("reset_in_run", 4);
  endtask

  initial begin
    held_inputs();
    det_toggling();
    clock_stopped();
    start_high();
    reset_in_run();

    // Give no figure when a run did not finish
    if (finished) $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
