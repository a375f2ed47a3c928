`timescale 1ns / 1ps

module model_tb;

  parameter real T_WORDLINE_NS = 0.6;
  parameter real T_REPLICA_NS = 0.4;
  parameter real T_SENSE_NS = 1.0;
  parameter real T_OUTPUT_NS = 0.35;
  parameter real E_SEQUENCER_PJ = 0.1;
  parameter real E_ROW_PJ = 0.1;
  parameter real E_TIMING_READ_PJ = 0.1;
  parameter real E_TIMING_WRITE_PJ = 0.1;
  parameter real E_COLUMN_READ_PJ = 0.1;
  parameter real E_COLUMN_WRITE_PJ = 0.1;
  parameter real I_SEQUENCER_UA = 0.01;
  parameter real I_PREDECODER_UA = 0.01;
  parameter real I_WORDLINE_DRIVER_UA = 0.01;
  parameter real I_TIMING_UA = 0.01;
  parameter real I_COLUMN_UA = 0.01;

  localparam real PERIOD_NS = 50;

  logic clk = 0, rst_n = 0, en = 0, we = 0;
  logic [3:0] addr = 0;
  logic [15:0] din = 0;
  logic [15:0] dout;

  korvel_model #(
      .T_WORDLINE_NS(T_WORDLINE_NS),
      .T_REPLICA_NS(T_REPLICA_NS),
      .T_SENSE_NS(T_SENSE_NS),
      .T_OUTPUT_NS(T_OUTPUT_NS),
      .E_SEQUENCER_PJ(E_SEQUENCER_PJ),
      .E_ROW_PJ(E_ROW_PJ),
      .E_TIMING_READ_PJ(E_TIMING_READ_PJ),
      .E_TIMING_WRITE_PJ(E_TIMING_WRITE_PJ),
      .E_COLUMN_READ_PJ(E_COLUMN_READ_PJ),
      .E_COLUMN_WRITE_PJ(E_COLUMN_WRITE_PJ),
      .I_SEQUENCER_UA(I_SEQUENCER_UA),
      .I_PREDECODER_UA(I_PREDECODER_UA),
      .I_WORDLINE_DRIVER_UA(I_WORDLINE_DRIVER_UA),
      .I_TIMING_UA(I_TIMING_UA),
      .I_COLUMN_UA(I_COLUMN_UA)
  ) dut (
      .clk, .rst_n, .en, .we, .addr, .din, .dout
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  initial #(20 * PERIOD_NS) $fatal(1, "the model never answered");

  // inputs change 15 ns before a rising edge, as in the transistor benches
  task automatic cycle(input logic enable, input logic write, input logic [3:0] row,
                       input logic [15:0] data);
    @(posedge clk);
    #(PERIOD_NS - 15);
    en = enable;
    we = write;
    addr = row;
    din = data;
  endtask

  realtime edge_ns, access_ns;
  real energy_before_pj, read_energy_pj, write_energy_pj;
  int failures = 0;

  initial begin
    #(PERIOD_NS / 2 + 10) rst_n = 1;
    repeat (2) @(posedge clk);

    // the transistor read's checkerboard: row 15 the inverse of row 14
    cycle(1, 1, 4'd14, 16'h5555);
    cycle(1, 1, 4'd15, 16'haaaa);
    cycle(1, 0, 4'd14, 16'h0000);
    cycle(1, 0, 4'd15, 16'h0000);

    // the read of row 15 after row 14 toggles every dout
    energy_before_pj = dut.energy_pj;
    @(posedge clk);
    edge_ns = $realtime;
    @(dout);
    access_ns = $realtime - edge_ns;
    #(PERIOD_NS / 2 - access_ns - 1);
    read_energy_pj = dut.energy_pj - energy_before_pj;
    if (dout !== 16'haaaa) failures++;

    // one write for its energy
    cycle(1, 1, 4'd3, 16'h1234);
    energy_before_pj = dut.energy_pj;
    @(posedge clk);
    #(PERIOD_NS / 2 - 1);
    write_energy_pj = dut.energy_pj - energy_before_pj;

    if (failures != 0) $fatal(1, "the model read back a wrong word");
    $display("access_ns = %.6g", access_ns);
    $display("read_energy_pj = %.6g", read_energy_pj);
    $display("write_energy_pj = %.6g", write_energy_pj);
    $display("standby_ua = %.6g", dut.I_STANDBY_UA);
    $finish;
  end

endmodule
