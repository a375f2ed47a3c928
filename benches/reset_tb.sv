`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        we = 1'bx;
  logic [3:0]  addr = 'x;
  logic [15:0] din = 'x;
  logic [15:0] dout;

  korvel_model dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  int reset_unknowns = 0;

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  task automatic count_unknowns(input string when);
    int found;
    found = unknown_bits(dout, 16) + unknown_bits(dut.act, 1) + unknown_bits(dut.rst, 1)
            + unknown_bits(dut.we_q, 1) + unknown_bits(dut.a_q, 4) + unknown_bits(dut.din_q, 16);
    if (found > 0)
      $display("%s: dout %b act %b rst %b we_q %b a_q %b din_q %b", when, dout, dut.act, dut.rst,
               dut.we_q, dut.a_q, dut.din_q);
    reset_unknowns += found;
  endtask

  // Inputs are unknown from power-up and stay so through reset. After the release en goes low,
  // as an idle system drives it, and we, addr and din stay unknown.
  initial begin
    #10 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(PERIOD_NS * 0.7);
    rst_n = 1'b1;
    en = 1'b0;

    // the synchroniser releases on the second rising edge
    repeat (2) @(posedge clk);
    #1 count_unknowns("after the releasing edge");
    #(PERIOD_NS * 0.6) count_unknowns("after the next falling edge");
    @(posedge clk);
    #1 count_unknowns("after the next rising edge");

    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
