// Pixel behavioural model
`timescale 1ns/1ps

module pixel_model #(
  // Extracted pixel at tt
  parameter real TRIGGER_DELAY    = 0.20,
  parameter real DEAD_TIME        = 6.5,
  parameter real DEAD_TIME_CODE1  = 20.0,
  parameter real DEAD_TIME_CODE2  = 50.0,
  parameter real DEAD_TIME_CODE3  = 100.0,
  parameter real RECHARGE         = 1.0,
  parameter real INJECTION_DELAY  = 0.1,

  // Faults for test, by number of the accepted injection, 0 for none
  parameter int  MISS_INJECTION   = 0,
  parameter int  DOUBLE_INJECTION = 0,
  parameter real DOUBLE_DELAY     = 1.0,
  parameter int  DARK_INJECTION   = 0,
  parameter real DARK_DELAY       = 40.0,

  // Random dark counts in Hz
  parameter real DARK_RATE        = 0.0,
  parameter int  SEED             = 1
) (
  input  logic       photon,
  input  logic       fire,
  input  logic [1:0] code,
  output logic       out,
  output logic       busy
);

  // Times are in ns, the unit of the timescale. An event's onset is the
  // start of the avalanche, the pixel re-arms DEAD_TIME later, and OUT is
  // high from the trip to the re-arm. A photon in the last RECHARGE of the
  // dead time finds DET still high when RCH ends, so it restarts a full
  // hold-off without a new edge on OUT. The hold-off code is taken when the
  // busy latch sets, at the onset and again at a restart.
  localparam real RESOLUTION = 0.0005;

  // Dead time of the code taken now
  function automatic real dead_time_of(input logic [1:0] selected);
    case (selected)
      2'd1:    return DEAD_TIME_CODE1;
      2'd2:    return DEAD_TIME_CODE2;
      2'd3:    return DEAD_TIME_CODE3;
      default: return DEAD_TIME;
    endcase
  endfunction

  realtime rearm_at;
  int      injections;
  int      double_due;
  int      random_state;
  event    onset;

  initial begin
    out          = 1'b0;
    busy         = 1'b0;
    rearm_at     = 0.0;
    injections   = 0;
    double_due   = 0;
  end

  // Start or restart an avalanche
  task automatic avalanche();
    if (!busy) begin
      busy     = 1'b1;
      rearm_at = $realtime + dead_time_of(code);
      -> onset;
    end else if ($realtime >= rearm_at - RECHARGE) begin
      rearm_at = $realtime + dead_time_of(code);
    end
  endtask

  // Raise OUT after the trigger delay and hold it to the re-arm
  always @(onset) begin
    out <= #(TRIGGER_DELAY) 1'b1;
    while (rearm_at - $realtime > RESOLUTION) #(rearm_at - $realtime);
    out  = 1'b0;
    busy = 1'b0;
    if (double_due > 0) begin
      double_due = double_due - 1;
      fork
        #(DOUBLE_DELAY) avalanche();
      join_none
    end
  end

  // Take photons
  always @(posedge photon) avalanche();

  // Inject on FIRE while the pixel is armed
  always @(posedge fire) begin
    if (!busy) begin
      injections = injections + 1;
      if (injections == DOUBLE_INJECTION) double_due = double_due + 1;
      if (injections == DARK_INJECTION) fork
        #(DARK_DELAY) avalanche();
      join_none
      if (injections != MISS_INJECTION) #(INJECTION_DELAY) avalanche();
    end
  end

  // Draw dark counts at random with a fixed seed
  initial begin : dark_counts
    real uniform;
    random_state = SEED;
    if (DARK_RATE > 0.0) forever begin
      uniform = ($unsigned($random(random_state)) + 0.5) / 4294967296.0;
      #(-$ln(uniform) * 1.0e9 / DARK_RATE) avalanche();
    end
  end

endmodule
