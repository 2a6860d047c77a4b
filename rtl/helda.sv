// HELDA register file, behavioural view

`timescale 1ns/1ps

module helda (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        REN,
  input  logic [3:0]  RADDR,
  input  logic        WEN,
  input  logic [3:0]  WADDR,
  input  logic [15:0] WDATA,
  output logic [15:0] RDATA,
  inout  wire         VDDA,
  inout  wire         VDD,
  inout  wire         VDDL,
  inout  wire         VSS
);

  logic        go;
  logic        read_enable;
  logic        write_enable;
  logic [3:0]  read_row;
  logic [3:0]  write_row;
  logic [15:0] write_word;
  logic [15:0] read_word;
  logic [15:0] control_rdata;
  logic        powered;

  helda_ctrl control (
    .CLK   (CLK),
    .RST_N (RST_N),
    .REN   (REN),
    .RADDR (RADDR),
    .WEN   (WEN),
    .WADDR (WADDR),
    .WDATA (WDATA),
    .Q     (read_word),
    .RDATA (control_rdata),
    .GO    (go),
    .RE    (read_enable),
    .WE    (write_enable),
    .RA    (read_row),
    .WA    (write_row),
    .D     (write_word)
  );

  helda_macro_model macro (
    .CLK (CLK),
    .GO  (go),
    .RE  (read_enable),
    .WE  (write_enable),
    .RA  (read_row),
    .WA  (write_row),
    .D   (write_word),
    .Q   (read_word)
  );

  // unknown read data without supplies
  // Tie VDDA, VDD and VDDL to 1 and VSS to 0 (supply1, supply0). Any other level, a floating
  // pin included, makes RDATA unknown, while the array and the control keep their state.
  assign powered = (VDDA === 1'b1) && (VDD === 1'b1) && (VDDL === 1'b1) && (VSS === 1'b0);
  assign RDATA = powered ? control_rdata : 16'hxxxx;

endmodule
