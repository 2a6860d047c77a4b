// HELDA reset test

`timescale 1ns/1ps

module helda_reset_tb;

  localparam real PERIOD = 12.5;
  localparam int  HELD_CYCLES = 6;

  logic        clock = 1'b0;
  logic        stopped_clock = 1'b0;
  logic        RST_N = 1'b1;
  logic        REN = 1'bx;
  logic [3:0]  RADDR = 4'hx;
  logic        WEN = 1'bx;
  logic [3:0]  WADDR = 4'hx;
  logic [15:0] WDATA = 16'hxxxx;
  wire  [15:0] running_rdata;
  wire  [15:0] stopped_rdata;
  supply1      vdd;
  supply0      vss;

  int reset_unknowns = 0;
  int checks = 0;
  logic clock_on = 1'b0;

  // same inputs and reset, one clock running and one stopped low
  helda running (
    .CLK (clock), .RST_N (RST_N), .REN (REN), .RADDR (RADDR), .WEN (WEN), .WADDR (WADDR),
    .WDATA (WDATA), .RDATA (running_rdata), .VDDA (vdd), .VDD (vdd), .VDDL (vdd), .VSS (vss)
  );

  helda stopped (
    .CLK (stopped_clock), .RST_N (RST_N), .REN (REN), .RADDR (RADDR), .WEN (WEN), .WADDR (WADDR),
    .WDATA (WDATA), .RDATA (stopped_rdata), .VDDA (vdd), .VDD (vdd), .VDDL (vdd), .VSS (vss)
  );

  always #(PERIOD / 2) if (clock_on) clock = ~clock;

  function automatic int unknown_bits(input logic [41:0] bits);
    unknown_bits = 0;
    for (int i = 0; i < 42; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz)
        unknown_bits++;
  endfunction

  // count unknown bits of RDATA and of the control's outputs to the macro
  task automatic check(input string when);
    int running_count;
    int stopped_count;
    running_count = unknown_bits({running_rdata, running.control.GO, running.control.RE,
                                  running.control.WE, running.control.RA, running.control.WA,
                                  running.control.D});
    stopped_count = unknown_bits({stopped_rdata, stopped.control.GO, stopped.control.RE,
                                  stopped.control.WE, stopped.control.RA, stopped.control.WA,
                                  stopped.control.D});
    checks++;
    reset_unknowns += running_count + stopped_count;
    if (running_count + stopped_count > 0)
      $display("FAIL at %0.3f ns (%s): %0d unknown bits with the clock running, %0d with it stopped",
               $realtime, when, running_count, stopped_count);
  endtask

  initial begin
    $display("reset test: inputs unknown, one copy clocked at %0.1f ns and one with its clock stopped low", PERIOD);

    // power up with both clocks low, then reset in the low phase
    clock_on = 1'b1;
    #(3.0) RST_N = 1'b0;
    #(0.1) check("reset asserted");

    // hold reset with the clock running
    repeat (HELD_CYCLES) begin
      @(posedge clock);
      #(4.0) check("reset held, high phase");
      @(negedge clock);
      #(4.0) check("reset held, low phase");
    end
    $display("reset held for %0d cycles: %0d checks, %0d unknown bits", HELD_CYCLES, checks, reset_unknowns);

    // release in the low phase with both enables low
    REN = 1'b0;
    WEN = 1'b0;
    RADDR = 4'h0;
    WADDR = 4'h0;
    WDATA = 16'h0000;
    #(1.0) RST_N = 1'b1;
    #(0.1) check("reset released");
    repeat (2) begin
      @(posedge clock);
      #(4.0) check("after release");
    end

    $display("reset test done: %0d checks of 42 bits on each copy", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
