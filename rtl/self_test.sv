// Pixel self-test
`timescale 1ns/1ps

module self_test #(
  parameter int WIDTH = 2,
  parameter int WINDOWS = 100
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       det,
  input  logic [1:0] code,
  output logic       fire,
  output logic [6:0] count,
  output logic       done,
  output logic       pass
);

  // Phase at which the previous window is tallied. The synchronized count
  // lags det by two clk cycles, so reading it in the second cycle of the next
  // window takes edges up to the last cycle of the previous one, and none
  // from the new FIRE.
  localparam int CLOSE = 1;

  // Window length and re-arm phase for each hold-off code, in clk cycles
  // The det level is checked in the re-arm phase, from its falling-edge
  // sample half a cycle earlier: 15 ns after FIRE at code 0, which a pixel
  // within its dead time meets and one that cannot recharge misses. The long
  // codes sample after their slowest dead time (27, 68 and 135 ns, 35% over
  // the typical 20, 50 and 100 ns), and each window leaves the injector's
  // plate about 50 ns to return after BUSY falls.
  localparam int PHASE_BITS = 5;

  function automatic logic [PHASE_BITS-1:0] period_of(input logic [1:0] selected);
    case (selected)
      2'd0:    return PHASE_BITS'(8);
      2'd1:    return PHASE_BITS'(10);
      2'd2:    return PHASE_BITS'(14);
      default: return PHASE_BITS'(22);
    endcase
  endfunction

  function automatic logic [PHASE_BITS-1:0] rearm_of(input logic [1:0] selected);
    case (selected)
      2'd0:    return PHASE_BITS'(2);
      2'd1:    return PHASE_BITS'(4);
      2'd2:    return PHASE_BITS'(9);
      default: return PHASE_BITS'(16);
    endcase
  endfunction

  logic [1:0] det_reset;
  logic [1:0] gray;
  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] seen;
  logic [1:0] mark;
  logic [1:0] edges;

  logic                  start_q;
  logic                  launch;
  logic [1:0]            code_q;
  logic [PHASE_BITS-1:0] last_phase;
  logic [PHASE_BITS-1:0] rearm_phase;
  logic                  active, active_next;
  logic [PHASE_BITS-1:0] phase, phase_next;
  logic [6:0]            window, window_next;
  logic                  fire_next;
  logic                  tally;
  logic                  last;

  logic [6:0] hits, hits_next;
  logic       extra, extra_next;
  logic       det_sample;
  logic       det_level;
  logic       late, late_next;

  // Release the det-side reset from clk
  // The Gray counter has no clock while rst_n is low, so its clear is taken
  // from these flops. They also give it a clear edge when rst_n is already
  // low at time zero (as d_cosim drives it), which rst_n alone would not.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) det_reset <= '0;
    else        det_reset <= {det_reset[0], 1'b1};
  end

  // Count det edges in Gray code
  always_ff @(posedge det or negedge det_reset[1]) begin
    if (!det_reset[1]) gray <= '0;
    else               gray <= {gray[0], ~gray[1]};
  end

  // Synchronize the count to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  assign seen = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};

  // Sample the det level on the falling clk edge and synchronize it
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) det_sample <= 1'b0;
    else        det_sample <= det;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) det_level <= 1'b0;
    else        det_level <= det_sample;
  end

  // Detect the start edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_q <= 1'b0;
    else        start_q <= start;
  end

  assign launch = start & ~start_q;

  // Take the hold-off code at the start of a run
  // The pixel latches its code at each event, and a static code is assumed
  // for the whole run, so a change reaches the windows at the next start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      code_q <= 2'd0;
    else if (launch) code_q <= code;
  end

  assign last_phase  = period_of(code_q) - 1'b1;
  assign rearm_phase = rearm_of(code_q);

  // Step the window sequencer
  assign tally = active && (phase == PHASE_BITS'(CLOSE));
  assign last  = tally && (window == 7'(WINDOWS));

  always_comb begin
    active_next = active;
    phase_next  = phase;
    window_next = window;

    // Open a run with one window of FIRE low before window 0. A restart
    // during a FIRE pulse would otherwise hold FIRE high into window 0, and
    // a restart soon after an injection would find the pixel still busy at
    // the long codes, so window 0 would get no injection of its own.
    if (launch) begin
      active_next = 1'b1;
      phase_next  = '0;
      window_next = '1;
    end else if (last) begin
      active_next = 1'b0;
    end else if (active) begin
      if (phase == last_phase) begin
        phase_next  = '0;
        window_next = window + 7'd1;
      end else begin
        phase_next = phase + 1'b1;
      end
    end

    fire_next = active_next && (window_next < 7'(WINDOWS)) && (phase_next < PHASE_BITS'(WIDTH));
  end

  // Classify the closed window
  // The edge count wraps at four, so four edges in one window read as a miss
  // and five as a hit.
  assign edges = seen - mark;

  always_comb begin
    hits_next  = hits;
    extra_next = extra;
    late_next  = late;
    if (launch) begin
      hits_next  = '0;
      extra_next = 1'b0;
      late_next  = 1'b0;
    end else begin
      if (tally && window != 7'd0 && window <= 7'(WINDOWS)) begin
        if (edges == 2'd1 && hits != 7'h7f) hits_next = hits + 7'd1;
        if (edges > 2'd1) extra_next = 1'b1;
      end
      if (active && phase == rearm_phase && window < 7'(WINDOWS) && det_level) late_next = 1'b1;
    end
  end

  // Register the sequencer and the results
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      phase  <= '0;
      window <= '0;
      fire   <= 1'b0;
      mark   <= '0;
      hits   <= '0;
      extra  <= 1'b0;
      late   <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
    end else begin
      active <= active_next;
      phase  <= phase_next;
      window <= window_next;
      fire   <= fire_next;
      hits   <= hits_next;
      extra  <= extra_next;
      late   <= late_next;

      if (tally && !launch) mark <= seen;

      if (launch) begin
        done <= 1'b0;
        pass <= 1'b0;
      end else if (last) begin
        done <= 1'b1;
        pass <= (hits_next == 7'(WINDOWS)) && !extra_next && !late_next;
      end
    end
  end

  assign count = hits;

endmodule
