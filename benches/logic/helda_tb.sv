// HELDA self-checking testbench

`timescale 1ns/1ps

module helda_tb;

  localparam real PERIOD     = 12.5;
  localparam int  CYCLES     = 4000;
  localparam real T_INPUTS   = 1.0;
  localparam real T_ACCESS   = 4.0;
  localparam real T_LAST     = 12.3;
  localparam int  RESET_ODDS = 150;
  localparam int  SHOWN      = 10;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        REN = 1'b0;
  logic [3:0]  RADDR = 4'h0;
  logic        WEN = 1'b0;
  logic [3:0]  WADDR = 4'h0;
  logic [15:0] WDATA = 16'h0000;
  wire  [15:0] RDATA;
  supply1      vdd;
  supply0      vss;

  helda dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .REN   (REN),
    .RADDR (RADDR),
    .WEN   (WEN),
    .WADDR (WADDR),
    .WDATA (WDATA),
    .RDATA (RDATA),
    .VDDA  (vdd),
    .VDD   (vdd),
    .VDDL  (vdd),
    .VSS   (vss)
  );

  // scoreboard of a 1W1R register file with write-through
  logic [15:0] words [0:15];
  logic        read_seen = 1'b0;
  logic        read_cycle = 1'b0;
  logic [15:0] expected;
  logic        checking = 1'b0;

  int failures = 0;
  int reads_checked = 0;
  int write_throughs = 0;
  int zero_checks = 0;
  int other_checks = 0;
  int resets = 0;
  int cycles_run = 0;
  int directed = 0;
  int next_report = 1000;
  logic traffic_on = 1'b0;
  logic directed_on = 1'b0;

  integer traffic_seed = 1;
  integer reset_seed = 2;

  always #(PERIOD / 2) CLK = ~CLK;

  // random draws, one stream for traffic and one for resets
  function automatic int traffic_below(input int limit);
    traffic_below = $unsigned($random(traffic_seed)) % limit;
  endfunction

  function automatic logic [15:0] traffic_word();
    case (traffic_below(8))
      0:       traffic_word = 16'h0000;
      1:       traffic_word = 16'hffff;
      default: traffic_word = $random(traffic_seed);
    endcase
  endfunction

  function automatic int reset_below(input int limit);
    reset_below = $unsigned($random(reset_seed)) % limit;
  endfunction

  function automatic real reset_fraction();
    reset_fraction = ($unsigned($random(reset_seed)) % 10000) / 10000.0;
  endfunction

  // drive one cycle's inputs in the low phase before its edge
  task automatic drive(input logic ren, input logic [3:0] raddr, input logic wen,
                       input logic [3:0] waddr, input logic [15:0] wdata);
    @(negedge CLK);
    #(T_INPUTS);
    REN = ren;
    RADDR = raddr;
    WEN = wen;
    WADDR = waddr;
    WDATA = wdata;
  endtask

  task automatic drive_random;
    logic ren;
    logic wen;
    logic [3:0] raddr;
    logic [3:0] waddr;
    ren = traffic_below(5) != 0;
    wen = traffic_below(5) != 0;
    waddr = traffic_below(16);
    raddr = traffic_below(4) == 0 ? waddr : 4'(traffic_below(16));
    drive(ren, raddr, wen, waddr, traffic_word());
  endtask

  // write-through, a cycle without a read, then a read of the same row
  task automatic drive_bypass_sequence(input logic write_between);
    logic [3:0] row;
    logic [3:0] other;
    row = traffic_below(16);
    other = row + 4'(1 + traffic_below(15));
    directed_on = 1'b1;
    drive(1'b1, row, 1'b1, row, traffic_word());
    drive(1'b0, row, write_between, other, traffic_word());
    drive(1'b1, row, 1'b0, other, traffic_word());
    directed_on = 1'b0;
    directed++;
  endtask

  // reset asserted and released at random instants of low phases
  initial begin : reset_events
    int hold;
    real assert_at;
    real release_at;
    wait (traffic_on);
    forever begin
      @(negedge CLK);
      if (!directed_on && reset_below(RESET_ODDS) == 0) begin
        hold = reset_below(4);
        assert_at = 0.2 + 5.6 * reset_fraction();
        #(assert_at) RST_N = 1'b0;
        if (hold == 0) begin
          release_at = 0.05 + (5.8 - assert_at) * reset_fraction();
          #(release_at) RST_N = 1'b1;
        end else begin
          repeat (hold) @(negedge CLK);
          #(0.2 + 5.6 * reset_fraction()) RST_N = 1'b1;
        end
      end
    end
  end

  always @(negedge RST_N) begin
    if (CLK !== 1'b0) begin
      $display("bench error: reset asserted while CLK is high at %0.3f ns", $realtime);
      $fatal(1);
    end
    read_seen = 1'b0;
    resets++;
  end

  // cycle at the rising edge, checked at the access time and before the next edge
  always @(posedge CLK) begin
    read_cycle = 1'b0;
    if (RST_N === 1'b1) begin
      if (REN) begin
        read_seen = 1'b1;
        read_cycle = 1'b1;
        if (WEN && RADDR == WADDR) begin
          expected = WDATA;
          write_throughs++;
        end else begin
          expected = words[RADDR];
        end
      end
      if (WEN)
        words[WADDR] = WDATA;
    end
    if (checking) begin
      if (read_cycle)
        reads_checked++;
      #(T_ACCESS);
      check("access time");
      #(T_LAST - T_ACCESS);
      check("end of cycle");
    end
  end

  // RDATA is 0 after reset until the first read, the scoreboard's word in a read cycle,
  // and never unknown in a cycle without a read, where the control shows the last read or
  // the write-through word but never an array read of a row under write
  task automatic check(input string instant);
    logic bad;
    if (!read_seen) begin
      bad = RDATA !== 16'h0000;
      zero_checks++;
    end else if (read_cycle) begin
      bad = RDATA !== expected || $isunknown(expected);
    end else begin
      bad = $isunknown(RDATA);
      other_checks++;
    end
    if (bad) begin
      failures++;
      if (failures <= SHOWN) begin
        if (!read_seen)
          $display("FAIL at %0.3f ns (%s): RDATA %h, expected 0000 after reset", $realtime, instant, RDATA);
        else if (read_cycle)
          $display("FAIL at %0.3f ns (%s): RDATA %h, expected %h", $realtime, instant, RDATA, expected);
        else
          $display("FAIL at %0.3f ns (%s): RDATA %h unknown in a cycle without a read", $realtime, instant, RDATA);
      end
    end
  endtask

  initial begin : traffic
    $display("logic bench: %0d cycles of %0.1f ns, fixed seeds", CYCLES, PERIOD);

    // power-up reset in the low phase
    @(negedge CLK);
    #(2.0) RST_N = 1'b0;
    checking = 1'b1;
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    #(3.0) RST_N = 1'b1;

    // fill every row without reading
    for (int row = 0; row < 16; row++)
      drive(1'b0, 4'h0, 1'b1, 4'(row), traffic_word());

    // random traffic with a write-through sequence every few hundred cycles
    traffic_on = 1'b1;
    while (cycles_run < CYCLES) begin
      if (cycles_run % 250 == 20) begin
        drive_bypass_sequence(cycles_run % 500 == 20);
        cycles_run += 3;
      end else begin
        drive_random();
        cycles_run++;
      end
      if (cycles_run >= next_report) begin
        next_report += 1000;
        $display("cycle %0d: %0d reads checked, %0d write-throughs, %0d resets, %0d failures",
                 cycles_run, reads_checked, write_throughs, resets, failures);
      end
    end
    drive(1'b0, 4'h0, 1'b0, 4'h0, 16'h0000);
    repeat (2) @(posedge CLK);

    // coverage that a passing run needs
    if (reads_checked == 0 || write_throughs == 0 || resets < 2 || directed == 0 || other_checks == 0) begin
      $display("FAIL: the traffic covered too little (reads %0d, write-throughs %0d, resets %0d, sequences %0d, cycles without a read %0d)",
               reads_checked, write_throughs, resets, directed, other_checks / 2);
      failures++;
    end

    $display("reads checked %0d, write-throughs %0d, write-through sequences %0d, resets %0d, checks of 0 after reset %0d",
             reads_checked, write_throughs, directed, resets, zero_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
