`timescale 1ns / 1ps

module korvel_model #(
    parameter real T_WORDLINE_NS        = 0.6,
    parameter real T_REPLICA_NS         = 0.4,
    parameter real T_SENSE_NS           = 1.0,
    parameter real T_OUTPUT_NS          = 0.35,
    parameter real E_SEQUENCER_PJ       = 0.30,
    parameter real E_ROW_PJ             = 0.15,
    parameter real E_TIMING_READ_PJ     = 0.32,
    parameter real E_TIMING_WRITE_PJ    = 0.25,
    parameter real E_COLUMN_READ_PJ     = 0.056,
    parameter real E_COLUMN_WRITE_PJ    = 0.070,
    parameter real I_SEQUENCER_UA       = 0.02,
    parameter real I_PREDECODER_UA      = 0.005,
    parameter real I_WORDLINE_DRIVER_UA = 0.002,
    parameter real I_TIMING_UA          = 0.01,
    parameter real I_COLUMN_UA          = 0.04
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

  localparam real T_ACCESS_NS = T_WORDLINE_NS + T_REPLICA_NS + T_SENSE_NS + T_OUTPUT_NS;
  localparam real E_READ_PJ   = E_SEQUENCER_PJ + E_ROW_PJ + E_TIMING_READ_PJ + 16 * E_COLUMN_READ_PJ;
  localparam real E_WRITE_PJ  = E_SEQUENCER_PJ + E_ROW_PJ + E_TIMING_WRITE_PJ + 16 * E_COLUMN_WRITE_PJ;
  localparam real I_STANDBY_UA = I_SEQUENCER_UA + 2 * I_PREDECODER_UA + 16 * I_WORDLINE_DRIVER_UA
                                 + I_TIMING_UA + 16 * I_COLUMN_UA;

  // sequencer
  logic        act, rst, we_q;
  logic [3:0]  a_q;
  logic [15:0] din_q;

  sequencer control (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .we   (we),
      .addr (addr),
      .din  (din),
      .act  (act),
      .rst  (rst),
      .we_q (we_q),
      .a_q  (a_q),
      .din_q(din_q)
  );

  // array and output latches
  logic [15:0] memory [16];
  real         energy_pj = 0.0;
  int          reads = 0;
  int          writes = 0;

  realtime     edge_time;
  logic [15:0] word;
  logic [15:0] finished_word;
  int          ticket = 0;
  int          finished = 0;

  always @(posedge clk) edge_time = $realtime;

  // rst may settle before any process waits on it at time 0, so its level is read first
  initial forever begin
    if (rst === 1'b1) begin
      dout = '0;
      ticket = ticket + 1;
    end else if (rst !== 1'b0) begin
      dout = 'x;
    end
    @(rst);
  end

  // The sequencer's registers and act change in the same time step but in no fixed order,
  // and the gate netlist adds delta cycles, so the cycle is decoded 1 ps after act rises.
  always @(posedge act) begin
    #0.001;
    if (rst === 1'b0) begin
      ticket = ticket + 1;
      if (we_q === 1'b1) begin
        memory[a_q] = din_q;
        writes = writes + 1;
        energy_pj = energy_pj + E_WRITE_PJ;
      end else if (we_q === 1'b0) begin
        word = memory[a_q];
        reads = reads + 1;
        energy_pj = energy_pj + E_READ_PJ;
        finished_word <= #(edge_time + T_ACCESS_NS - $realtime) word;
        finished <= #(edge_time + T_ACCESS_NS - $realtime) ticket;
      end else begin
        memory[a_q] = 'x;
        dout = 'x;
      end
    end
  end

  // a word reaches dout only if no reset or later access came while it was on its way
  always @(finished) if (rst === 1'b0 && finished == ticket) dout = finished_word;

endmodule
