// HELDA control

module helda_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        REN,
  input  logic [3:0]  RADDR,
  input  logic        WEN,
  input  logic [3:0]  WADDR,
  input  logic [15:0] WDATA,
  input  logic [15:0] Q,
  output logic [15:0] RDATA,
  output logic        GO,
  output logic        RE,
  output logic        WE,
  output logic [3:0]  RA,
  output logic [3:0]  WA,
  output logic [15:0] D
);

  logic        go_q;
  logic        re_q;
  logic        we_q;
  logic [3:0]  ra_q;
  logic [3:0]  wa_q;
  logic [15:0] wd_q;
  logic        byp_q;
  logic        read_seen_q;

  // port registers
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      re_q <= 1'b0;
      we_q <= 1'b0;
      ra_q <= 4'h0;
      wa_q <= 4'h0;
    end else begin
      re_q <= REN;
      we_q <= WEN;
      ra_q <= RADDR;
      wa_q <= WADDR;
    end
  end

  // write data
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      wd_q <= 16'h0000;
    else if (WEN)
      wd_q <= WDATA;
  end

  // write-through flag, updated by read cycles only
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      byp_q <= 1'b0;
    else if (REN)
      byp_q <= WEN && (RADDR == WADDR);
  end

  // macro start toggle
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      go_q <= 1'b0;
    else
      go_q <= !go_q;
  end

  // first read after reset
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      read_seen_q <= 1'b0;
    else if (REN)
      read_seen_q <= 1'b1;
  end

  // read data select
  always_comb begin
    if (!read_seen_q)
      RDATA = 16'h0000;
    else if (byp_q)
      RDATA = wd_q;
    else
      RDATA = Q;
  end

  assign GO = go_q;
  assign RE = re_q;
  assign WE = we_q;
  assign RA = ra_q;
  assign WA = wa_q;
  assign D  = wd_q;

endmodule
