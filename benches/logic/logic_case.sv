// Self-test around one pixel model
`timescale 1ns/1ps

module logic_case #(
  parameter real TRIGGER_DELAY    = 0.20,
  parameter real DEAD_TIME        = 6.5,
  parameter real DEAD_TIME_CODE1  = 20.0,
  parameter real DEAD_TIME_CODE2  = 50.0,
  parameter real DEAD_TIME_CODE3  = 100.0,
  parameter int  CODE             = 0,
  parameter int  TEST_CODE        = CODE,
  parameter int  MISS_INJECTION   = 0,
  parameter int  DOUBLE_INJECTION = 0,
  parameter int  DARK_INJECTION   = 0,
  parameter real DARK_DELAY       = 40.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       photon,
  output logic       fire,
  output logic       det,
  output logic [6:0] count,
  output logic       done,
  output logic       pass
);

  logic busy;

  self_test logic_under_test (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .det   (det),
    .code  (2'(TEST_CODE)),
    .fire  (fire),
    .count (count),
    .done  (done),
    .pass  (pass)
  );

  pixel_model #(
    .TRIGGER_DELAY    (TRIGGER_DELAY),
    .DEAD_TIME        (DEAD_TIME),
    .DEAD_TIME_CODE1  (DEAD_TIME_CODE1),
    .DEAD_TIME_CODE2  (DEAD_TIME_CODE2),
    .DEAD_TIME_CODE3  (DEAD_TIME_CODE3),
    .MISS_INJECTION   (MISS_INJECTION),
    .DOUBLE_INJECTION (DOUBLE_INJECTION),
    .DARK_INJECTION   (DARK_INJECTION),
    .DARK_DELAY       (DARK_DELAY)
  ) pixel (
    .photon (photon),
    .fire   (fire),
    .code   (2'(CODE)),
    .out    (det),
    .busy   (busy)
  );

endmodule
