// Self-test logic bench
`timescale 1ns/1ps

module self_test_tb;

  localparam int CASES = 16;
  localparam int RUN_CYCLES = 2400;
  localparam int WINDOW_CYCLES = 8;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic [CASES-1:0] start = '0;
  logic [CASES-1:0] photon = '0;
  logic [CASES-1:0] fire;
  logic [CASES-1:0] det;
  logic [CASES-1:0] done;
  logic [CASES-1:0] pass;
  logic [6:0]       count [CASES];
  int               failures = 0;
  int               cycles;

  always #5 clk = ~clk;

  // Pixels under each case
  logic_case clean (
    .clk(clk), .rst_n(rst_n), .start(start[0]), .photon(photon[0]),
    .fire(fire[0]), .det(det[0]), .count(count[0]), .done(done[0]), .pass(pass[0]));

  logic_case #(.TRIGGER_DELAY(0.37), .DEAD_TIME(9.0)) slow_pixel (
    .clk(clk), .rst_n(rst_n), .start(start[1]), .photon(photon[1]),
    .fire(fire[1]), .det(det[1]), .count(count[1]), .done(done[1]), .pass(pass[1]));

  logic_case #(.MISS_INJECTION(37)) missed_pulse (
    .clk(clk), .rst_n(rst_n), .start(start[2]), .photon(photon[2]),
    .fire(fire[2]), .det(det[2]), .count(count[2]), .done(done[2]), .pass(pass[2]));

  logic_case #(.DOUBLE_INJECTION(52)) double_pulse (
    .clk(clk), .rst_n(rst_n), .start(start[3]), .photon(photon[3]),
    .fire(fire[3]), .det(det[3]), .count(count[3]), .done(done[3]), .pass(pass[3]));

  logic_case #(.DARK_INJECTION(20), .DARK_DELAY(40.0)) dark_between (
    .clk(clk), .rst_n(rst_n), .start(start[4]), .photon(photon[4]),
    .fire(fire[4]), .det(det[4]), .count(count[4]), .done(done[4]), .pass(pass[4]));

  // The dark count 1 ns ahead of FIRE keeps the pixel busy, so the
  // injection is refused and the next window is empty as well.
  logic_case #(.DARK_INJECTION(30), .DARK_DELAY(79.0)) dark_before_fire (
    .clk(clk), .rst_n(rst_n), .start(start[5]), .photon(photon[5]),
    .fire(fire[5]), .det(det[5]), .count(count[5]), .done(done[5]), .pass(pass[5]));

  logic_case dark_before_run (
    .clk(clk), .rst_n(rst_n), .start(start[6]), .photon(photon[6]),
    .fire(fire[6]), .det(det[6]), .count(count[6]), .done(done[6]), .pass(pass[6]));

  // OUT stays high past the falling-edge sample 15 ns after FIRE
  logic_case #(.DEAD_TIME(25.0)) late_rearm (
    .clk(clk), .rst_n(rst_n), .start(start[7]), .photon(photon[7]),
    .fire(fire[7]), .det(det[7]), .count(count[7]), .done(done[7]), .pass(pass[7]));

  logic_case #(.MISS_INJECTION(10)) restart (
    .clk(clk), .rst_n(rst_n), .start(start[8]), .photon(photon[8]),
    .fire(fire[8]), .det(det[8]), .count(count[8]), .done(done[8]), .pass(pass[8]));

  logic_case restart_in_fire (
    .clk(clk), .rst_n(rst_n), .start(start[9]), .photon(photon[9]),
    .fire(fire[9]), .det(det[9]), .count(count[9]), .done(done[9]), .pass(pass[9]));

  // Pixels at the long hold-off codes, typical and 35% slow
  logic_case #(.CODE(1)) clean_code1 (
    .clk(clk), .rst_n(rst_n), .start(start[10]), .photon(photon[10]),
    .fire(fire[10]), .det(det[10]), .count(count[10]), .done(done[10]), .pass(pass[10]));

  logic_case #(.CODE(2)) clean_code2 (
    .clk(clk), .rst_n(rst_n), .start(start[11]), .photon(photon[11]),
    .fire(fire[11]), .det(det[11]), .count(count[11]), .done(done[11]), .pass(pass[11]));

  logic_case #(.CODE(3), .TRIGGER_DELAY(0.37), .DEAD_TIME_CODE3(135.0)) slow_code3 (
    .clk(clk), .rst_n(rst_n), .start(start[12]), .photon(photon[12]),
    .fire(fire[12]), .det(det[12]), .count(count[12]), .done(done[12]), .pass(pass[12]));

  // A long timer that never ends holds OUT high after the first injection
  logic_case #(.CODE(3), .DEAD_TIME_CODE3(1.0e6)) stuck_long_timer (
    .clk(clk), .rst_n(rst_n), .start(start[13]), .photon(photon[13]),
    .fire(fire[13]), .det(det[13]), .count(count[13]), .done(done[13]), .pass(pass[13]));

  // A code-1 hold-off as long as code 2's misses the code-1 re-arm sample
  logic_case #(.CODE(1), .DEAD_TIME_CODE1(50.0)) late_code1 (
    .clk(clk), .rst_n(rst_n), .start(start[14]), .photon(photon[14]),
    .fire(fire[14]), .det(det[14]), .count(count[14]), .done(done[14]), .pass(pass[14]));

  // A code-3 pixel under a self-test left at code 0 refuses most injections
  logic_case #(.CODE(3), .TEST_CODE(0)) wrong_code (
    .clk(clk), .rst_n(rst_n), .start(start[15]), .photon(photon[15]),
    .fire(fire[15]), .det(det[15]), .count(count[15]), .done(done[15]), .pass(pass[15]));

  // Raise start for two cycles
  task automatic pulse_start(input int index);
    @(negedge clk) start[index] = 1'b1;
    repeat (2) @(negedge clk);
    start[index] = 1'b0;
  endtask

  // Wait for done within a bounded number of cycles
  task automatic wait_done(input int index);
    int cycles;
    cycles = 0;
    while (!done[index] && cycles < RUN_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Compare the results with the expected ones
  task automatic check(input string name, input int index,
                       input int want_count, input bit want_pass);
    bit    good;
    string verdict;
    good = done[index] === 1'b1 && count[index] === 7'(want_count) &&
           pass[index] === want_pass;
    verdict = good ? "ok" : "MISMATCH";
    $display("logic: %-16s count %0d, pass %b, done %b (expected %0d, %b, 1) %s",
             name, count[index], pass[index], done[index], want_count, want_pass, verdict);
    if (!good) failures++;
  endtask

  // Run one case from start to done
  task automatic run(input string name, input int index,
                     input int want_count, input bit want_pass);
    $display("logic: running %s", name);
    pulse_start(index);
    wait_done(index);
    check(name, index, want_count, want_pass);
  endtask

  initial begin
    $display("logic: reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // Clean and slow pixels
    run("clean", 0, 100, 1'b1);
    run("slow_pixel", 1, 100, 1'b1);

    // Single faults in one window
    run("missed_pulse", 2, 99, 1'b0);
    run("double_pulse", 3, 99, 1'b0);
    run("dark_between", 4, 99, 1'b0);
    run("dark_before_fire", 5, 98, 1'b0);

    // Dark count ahead of the run
    @(negedge clk) photon[6] = 1'b1;
    @(negedge clk) photon[6] = 1'b0;
    repeat (3) @(negedge clk);
    run("dark_before_run", 6, 100, 1'b1);

    run("late_rearm", 7, 100, 1'b0);

    // Restart halfway, after the missed pulse and with FIRE low
    $display("logic: running restart");
    pulse_start(8);
    repeat (51 * WINDOW_CYCLES + 2) @(negedge clk);
    // Fifty windows are closed by now, one of them empty
    if (fire[8] !== 1'b0 || count[8] !== 7'd49) begin
      $display("logic: restart found FIRE %b and count %0d before the restart (expected 0, 49) MISMATCH",
               fire[8], count[8]);
      failures++;
    end
    pulse_start(8);
    if (done[8] !== 1'b0 || count[8] !== 7'd0) begin
      $display("logic: restart kept count %0d, done %b after start MISMATCH",
               count[8], done[8]);
      failures++;
    end
    wait_done(8);
    check("restart", 8, 100, 1'b1);

    // Restart while FIRE is high, which must still give window 0 its own edge
    $display("logic: running restart_in_fire");
    pulse_start(9);
    repeat (50 * WINDOW_CYCLES) @(negedge clk);
    cycles = 0;
    while (fire[9] !== 1'b1 && cycles < WINDOW_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (fire[9] !== 1'b1) begin
      $display("logic: restart_in_fire found no FIRE pulse to restart in MISMATCH");
      failures++;
    end
    start[9] = 1'b1;
    repeat (2) @(negedge clk);
    start[9] = 1'b0;
    wait_done(9);
    check("restart_in_fire", 9, 100, 1'b1);

    // Long hold-off codes
    run("clean_code1", 10, 100, 1'b1);
    run("clean_code2", 11, 100, 1'b1);
    run("slow_code3", 12, 100, 1'b1);
    run("stuck_long_timer", 13, 1, 1'b0);
    run("late_code1", 14, 100, 1'b0);
    run("wrong_code", 15, 50, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
