// HELDA macro, behavioural model

`timescale 1ns/1ps

module helda_macro_model #(
  parameter real T_WORDLINE = 0.5,
  parameter real T_READ     = 2.5
) (
  input  logic        CLK,
  input  logic        GO,
  input  logic        RE,
  input  logic        WE,
  input  logic [3:0]  RA,
  input  logic [3:0]  WA,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  logic [15:0] rows [0:15];
  logic        go_low;
  logic        active;
  logic        read_open;
  logic        read_clean;
  logic [3:0]  read_row;
  logic        write_open;
  logic        write_clean;
  logic [3:0]  write_row;
  logic [15:0] write_word;

  initial begin
    Q = 16'hxxxx;
    read_open = 1'b0;
    write_open = 1'b0;
  end

  // GO as it was in the last low phase
  // The timing block's latch is transparent while CLK is low, so a GO edge in the low phase
  // (a reset) starts nothing.
  always @(CLK or GO)
    if (CLK === 1'b0)
      go_low = GO;

  assign active = (CLK === 1'b1) && (GO !== go_low) && (GO !== 1'bx) && (GO !== 1'bz);

  // read: wordline open from T_WORDLINE after the GO edge until the latches resolve
  // A read of the row under write, or one whose address moves while the wordline is open,
  // resolves on the sense amplifiers' offset, so Q goes unknown.
  always @(posedge active) begin
    #(T_WORDLINE);
    if (RE !== 1'b0) begin
      read_row = RA;
      read_clean = (RE === 1'b1) && !$isunknown(RA) && active;
      read_open = 1'b1;
      #(T_READ - T_WORDLINE);
      read_open = 1'b0;
      if (read_clean && active && !(write_open && write_row === read_row))
        Q = rows[read_row];
      else
        Q = 16'hxxxx;
    end
  end

  always @(RE or RA)
    if (read_open)
      read_clean = 1'b0;

  always @(negedge active)
    if (read_open)
      read_clean = 1'b0;

  // write: wordline open from T_WORDLINE after the GO edge until CLK falls
  always @(posedge active) begin
    #(T_WORDLINE);
    if (WE === 1'b1 && !$isunknown(WA) && active) begin
      write_row = WA;
      write_word = D;
      write_clean = 1'b1;
      write_open = 1'b1;
      @(negedge active);
      write_open = 1'b0;
      rows[write_row] = write_clean ? write_word : 16'hxxxx;
    end else if (WE === 1'b1 && !$isunknown(WA)) begin
      rows[WA] = 16'hxxxx;
    end else if (WE !== 1'b0) begin
      spoil_all_rows();
    end
  end

  // spoil rows whose wordline or data moves under an open write
  always @(WE or WA or D)
    if (write_open) begin
      write_clean = 1'b0;
      if ($isunknown(WA) || $isunknown(WE))
        spoil_all_rows();
      else if (WE === 1'b1)
        rows[WA] = 16'hxxxx;
    end

  task automatic spoil_all_rows;
    for (int row = 0; row < 16; row++)
      rows[row] = 16'hxxxx;
  endtask

endmodule
