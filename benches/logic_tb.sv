`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS     = 50.0;
  localparam real DRIVE_NS      = 35.0;
  localparam int  RANDOM_CYCLES = 600;
  localparam int  RESET_AT      = 300;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic [15:0] dout;

  korvel_model dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // scoreboard
  logic [15:0] stored [16];
  logic [15:0] expected = '0;
  bit          read_pending = 1'b0;
  bit          hold_reset = 1'b1;
  int          release_edges = 0;
  int          reads_accepted = 0;
  int          writes_accepted = 0;
  int          failures = 0;
  int          reads_checked = 0;
  int          cycles = 0;

  // xorshift32 with a fixed seed
  int unsigned state = 32'h2f6e_2b1d;

  function automatic int unsigned random_word();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  // Each cycle starts at a rising edge, and its inputs change 10 ns into the low phase, away from
  // both clock edges. dout is compared at every rising edge with what the last accepted read
  // left there, so holds are checked too.
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    bit accepted;

    #(DRIVE_NS);
    rst_n = !hold_reset;
    en    = enable;
    we    = write;
    addr  = address;
    din   = data;
    @(posedge clk);
    cycles++;

    if (read_pending) reads_checked++;
    if (dout !== expected) begin
      failures++;
      if (failures <= 10)
        $display("cycle %0d: dout %h, expected %h", cycles, dout, expected);
    end
    read_pending = 1'b0;

    // the synchroniser lets the third rising edge after the release through
    accepted = rst_n && release_edges >= 2;
    if (!rst_n) release_edges = 0;
    else if (release_edges < 2) release_edges++;

    if (accepted && enable) begin
      if (write) begin
        stored[address] = data;
        writes_accepted++;
      end else begin
        expected = stored[address];
        read_pending = 1'b1;
        reads_accepted++;
      end
    end
  endtask

  task automatic idle();
    cycle(1'b0, random_word() % 2, random_word() % 16, random_word());
  endtask

  task automatic write(input logic [3:0] address);
    cycle(1'b1, 1'b1, address, random_word());
  endtask

  task automatic read(input logic [3:0] address);
    cycle(1'b1, 1'b0, address, random_word());
  endtask

  // Reset comes 1 ns after the rising edge of a read and cuts it short. Random accesses are
  // offered while rst_n is low, and en is held low over the synchroniser's two edges.
  task automatic reset_pulse();
    rst_n <= #1 1'b0;
    expected = '0;
    read_pending = 1'b0;
    hold_reset = 1'b1;
    repeat (3) cycle(1'b1, random_word() % 2, random_word() % 16, random_word());
    hold_reset = 1'b0;
    repeat (2) cycle(1'b0, 1'b0, '0, '0);
  endtask

  initial begin
    int unsigned choice;
    logic [3:0]  address;
    bit          last_write;
    logic [3:0]  last_address;

    // reset from power-up
    @(posedge clk);
    repeat (3) cycle(1'b1, random_word() % 2, random_word() % 16, random_word());
    hold_reset = 1'b0;
    repeat (2) cycle(1'b0, 1'b0, '0, '0);

    // fill, then back-to-back reads
    for (int word = 0; word < 16; word++) write(word);
    for (int word = 15; word >= 0; word--) read(word);

    // random accesses, each write followed half the time by a read of the same word
    last_write = 1'b0;
    last_address = '0;
    for (int step = 0; step < RANDOM_CYCLES; step++) begin
      if (step == RESET_AT) begin
        read(random_word() % 16);
        reset_pulse();
        last_write = 1'b0;
      end
      choice = random_word() % 100;
      address = (last_write && random_word() % 2) ? last_address : 4'(random_word() % 16);
      last_write = 1'b0;
      if (choice < 15) begin
        idle();
      end else if (choice < 50) begin
        write(address);
        last_write = 1'b1;
        last_address = address;
      end else begin
        read(address);
      end
    end
    cycle(1'b0, 1'b0, '0, '0);

    // the model counts the accesses that the scoreboard accepted
    if (dut.reads != reads_accepted || dut.writes != writes_accepted) begin
      failures++;
      $display("model counted %0d reads and %0d writes, expected %0d and %0d",
               dut.reads, dut.writes, reads_accepted, writes_accepted);
    end

    $display("failures = %0d", failures);
    $display("reads_checked = %0d", reads_checked);
    $finish;
  end

endmodule
