// Pixel model timing check
`timescale 1ns/1ps

module logic_model_tb;

  logic photon = 1'b0;
  logic fire = 1'b0;
  logic [1:0] code = 2'd0;
  logic out;
  logic busy;
  logic dark_out;
  int   dark_rises = 0;
  realtime rises [$];
  realtime falls [$];

  pixel_model #(
    .TRIGGER_DELAY(0.3), .DEAD_TIME(5.0), .RECHARGE(0.8), .INJECTION_DELAY(0.15),
    .MISS_INJECTION(2), .DOUBLE_INJECTION(3), .DOUBLE_DELAY(1.5),
    .DARK_INJECTION(1), .DARK_DELAY(30.0),
    .DEAD_TIME_CODE1(15.0), .DEAD_TIME_CODE2(40.0), .DEAD_TIME_CODE3(90.0)
  ) pixel (
    .photon(photon), .fire(fire), .code(code), .out(out), .busy(busy));

  // Random dark counts at 100 MHz, one every 10 ns on average
  pixel_model #(.DEAD_TIME(5.0), .RECHARGE(0.0), .DARK_RATE(1.0e8), .SEED(7)) dark_pixel (
    .photon(1'b0), .fire(1'b0), .code(2'd0), .out(dark_out), .busy());

  always @(posedge dark_out) if ($realtime < 10000.0) dark_rises++;

  always @(posedge out) rises.push_back($realtime);
  always @(negedge out) falls.push_back($realtime);

  task automatic strike(input realtime at);
    #(at - $realtime) photon = 1'b1;
    #0.05 photon = 1'b0;
  endtask

  task automatic inject(input realtime at);
    #(at - $realtime) fire = 1'b1;
    #2 fire = 1'b0;
  endtask

  initial begin
    // Photon, a photon in hold-off and one in RCH
    strike(100.0);
    strike(102.0);
    strike(104.5);

    // Accepted, refused, missed and doubled injections
    inject(200.0);
    inject(203.0);
    inject(300.0);
    inject(400.0);

    // Code 2, changed to code 1 during the event, then a restart in RCH
    #(500.0 - $realtime) code = 2'd2;
    strike(600.0);
    #(610.0 - $realtime) code = 2'd1;
    strike(700.0);
    strike(714.5);

    #(10000.0 - $realtime);
    $display("dark_rises = %0d", dark_rises);
    foreach (rises[i]) $display("rise = %.3f", rises[i]);
    foreach (falls[i]) $display("fall = %.3f", falls[i]);
    $finish;
  end

endmodule
