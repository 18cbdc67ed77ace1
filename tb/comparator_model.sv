`timescale 1ns / 1ps

// COMPARATOR AND REPLICAS
// Replica error is in LSB of code, positive when the code must go up. The swapped comparator sees the
// error with its sign reversed and the same offset.
module comparator_model (
  input  logic [2:0] sel,
  input  logic [3:0] code,
  input  logic       swap,
  input  logic       strobe,
  output logic       out,
  output logic       ready
);
  localparam int NORMAL   = 0;
  localparam int STUCK_1  = 1;
  localparam int STUCK_0  = 2;
  localparam int NO_READY = 3;

  real trip [6];
  real offset = 0.0;
  real low_error = -5.0;       // above zero when the zq current is below the low limit
  real high_error = -5.0;      // above zero when the zq current is above the high limit
  real decide_ns = 2.0;
  int  mode = NORMAL;
  int  ready_limit = -1;       // decisions answered before ready stops, -1 for all
  int  answered = 0;

  initial begin
    out = 1'b0;
    ready = 1'b0;
    foreach (trip[k])
      trip[k] = 7.0;
  end

  task automatic set_trips(input real t0, input real t1, input real t2,
                           input real t3, input real t4, input real t5);
    trip[0] = t0;
    trip[1] = t1;
    trip[2] = t2;
    trip[3] = t3;
    trip[4] = t4;
    trip[5] = t5;
  endtask

  function automatic real error_of(input logic [2:0] target, input logic [3:0] trial);
    if (target == 3'd6)
      return low_error;
    else if (target == 3'd7)
      return high_error;
    else
      return trip[target] - real'(trial);
  endfunction

  function automatic logic decide(input logic [2:0] target, input logic [3:0] trial, input logic swapped);
    real error;
    error = swapped ? -error_of(target, trial) : error_of(target, trial);
    if (mode == STUCK_1)
      return 1'b1;
    else if (mode == STUCK_0)
      return 1'b0;
    else
      return error + offset > 0.0;
  endfunction

  // The output moves 0.2 ns before ready, so a sampler that takes both at once can miss it.
  always @(posedge strobe) begin
    #(decide_ns - 0.2);
    if (strobe) begin
      out = decide(sel, code, swap);
      #0.2;
      if (strobe && mode != NO_READY && (ready_limit < 0 || answered < ready_limit)) begin
        ready = 1'b1;
        answered++;
      end
    end
  end

  always @(negedge strobe)
    ready = 1'b0;
endmodule
