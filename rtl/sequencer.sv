`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        act,
    output logic        rst,
    output logic        we_q,
    output logic [3:0]  a_q,
    output logic [15:0] din_q
);

  // reset synchroniser: asserts at once, releases on the second rising edge
  logic [1:0] rst_sync;
  logic       sync_clk;

  // its clock stops once it has released and runs again from the next low phase after rst_n
  // falls, which clears it at once
  sg13g2_lgcp_1 sync_gate (
      .CLK (clk),
      .GATE(~rst_sync[1]),
      .GCLK(sync_clk)
  );

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic run_n;
  assign run_n = rst_sync[1];
  assign rst   = ~run_n;

  // access registers
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      a_q  <= '0;
      we_q <= 1'b0;
    end else if (en) begin
      a_q  <= addr;
      we_q <= we;
    end

  // act toggles: rise flips on the rising edge of an enabled cycle, fall copies it on the
  // falling edge, so act = rise ^ fall is high for the first half of the cycle and glitch-free
  logic rise, fall;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) rise <= 1'b0;
    else if (en) rise <= ~rise;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) fall <= 1'b0;
    else        fall <= rise;

  assign act = rise ^ fall;

  // write data, clocked only in write cycles through the kit's clock gate
  logic din_clk;

  sg13g2_lgcp_1 din_gate (
      .CLK (clk),
      .GATE(en & we),
      .GCLK(din_clk)
  );

  always_ff @(posedge din_clk or negedge run_n)
    if (!run_n) din_q <= '0;
    else        din_q <= din;

endmodule
