// tb_ub_fifo4: random producer and consumer around ub_fifo4, and its ring, on the cells' models
`timescale 1ns / 1ps
module tb_ub_fifo4;
  localparam ITEMS = 256;
  localparam BLOCK = 32;
  localparam STAGES = 4;

  // a Muller pipeline of four stages holds two items
  localparam CAPACITY = 2;

  localparam real RESET_NS = 20.0;
  localparam real STALL_NS = 2000.0;
  localparam real SETTLE_NS = 200.0;

  // The checks on DOUT wait one step after each change, because ROUT falls and the last bank
  // opens in the same time step with the kit's zero delays.
  localparam real STEP_NS = 0.001;

  reg RESET_B = 1'b0;
  reg RIN = 1'b0;
  reg AOUT = 1'b0;
  reg [7:0] DIN = 8'bx;
  wire AIN, ROUT, RING;
  wire [7:0] DOUT;

  ub_fifo4 dut (
    .RESET_B(RESET_B), .RIN(RIN), .AIN(AIN), .DIN(DIN),
    .ROUT(ROUT), .AOUT(AOUT), .DOUT(DOUT), .RING(RING)
  );

  // the self-timed ring starts from 1, 0, 0 and keeps two neighbours that differ
  localparam RING_START = 3'b001;
  localparam RING_TOKENS = 2;
  localparam RING_CYCLES = 1000;

  reg [7:0] items [0:ITEMS-1];
  integer data_seed = 32'h5eed_0d47;
  integer producer_seed = 32'h0000_1357;
  integer consumer_seed = 32'h0000_2468;

  integer accepted = 0;
  integer taken = 0;
  integer most_held = 0;
  integer full_count = 0;
  integer empty_count = 0;
  integer ring_cycles = 0;
  reg released = 1'b0;
  reg over = 1'b0;

  task automatic finish_with(input string line);
    if (!over) begin
      over = 1'b1;
      $display("%0s", line);
      $finish(0);
    end
  endtask

  task automatic fail(input string reason);
    finish_with({"FAIL ub_fifo4: ", reason});
  endtask

  // Pauses in ps. Every block of 32 items sets each side's pace: both fast, a slow consumer that
  // fills the FIFO, a slow producer that runs it empty, then both over the whole range. The floor
  // keeps DIN held past the bank's closing, which the zero-delay kit models put in the step where
  // AIN rises.
  localparam PAUSE_MIN_PS = 100;
  localparam FAST_MAX_PS = 600;
  localparam SLOW_MIN_PS = 5000;
  localparam SLOW_MAX_PS = 30000;

  function automatic integer pause_ps(input integer item, input bit producer, input [31:0] draw);
    integer regime, low, high;
    regime = (item / BLOCK) % 4;
    low = PAUSE_MIN_PS;
    high = FAST_MAX_PS;
    if (regime == (producer ? 2 : 1)) begin
      low = SLOW_MIN_PS;
      high = SLOW_MAX_PS;
    end
    if (regime == 3)
      high = SLOW_MAX_PS;
    pause_ps = low + draw % (high - low + 1);
  endfunction

  task automatic producer_pause(input integer item);
    #(pause_ps(item, 1'b1, $random(producer_seed)) / 1000.0);
  endtask

  task automatic consumer_pause(input integer item);
    #(pause_ps(item, 1'b0, $random(consumer_seed)) / 1000.0);
  endtask

  initial begin : data
    integer item;
    for (item = 0; item < ITEMS; item = item + 1)
      items[item] = $random(data_seed);
  end

  // reset
  initial begin : reset
    #(RESET_NS);
    if (dut.control !== {STAGES{1'b0}} || AIN !== 1'b0 || ROUT !== 1'b0)
      fail($sformatf("after reset controllers %b, AIN %b, ROUT %b", dut.control, AIN, ROUT));
    if (dut.ring !== RING_START)
      fail($sformatf("after reset the ring is %b, not %b", dut.ring, RING_START));
    RESET_B = 1'b1;
    #(RESET_NS);
    if (dut.control !== {STAGES{1'b0}} || AIN !== 1'b0 || ROUT !== 1'b0)
      fail($sformatf("after release controllers %b, AIN %b, ROUT %b", dut.control, AIN, ROUT));
    released = 1'b1;
  end

  // producer
  initial begin : producer
    integer item, held;
    wait (released);
    for (item = 0; item < ITEMS; item = item + 1) begin
      DIN = items[item];
      producer_pause(item);
      held = accepted - taken;
      if (held >= CAPACITY)
        full_count = full_count + 1;
      RIN = 1'b1;
      wait (AIN === 1'b1);
      accepted = accepted + 1;
      held = accepted - taken;
      if (held > most_held)
        most_held = held;

      producer_pause(item);
      DIN = 8'bx;
      RIN = 1'b0;
      wait (AIN === 1'b0);
    end
  end

  // consumer
  initial begin : consumer
    reg [7:0] value;
    wait (released);
    while (taken < ITEMS) begin
      consumer_pause(taken);
      if (ROUT !== 1'b1 && accepted == taken)
        empty_count = empty_count + 1;
      wait (ROUT === 1'b1);

      consumer_pause(taken);
      value = DOUT;
      if (value !== items[taken])
        fail($sformatf("item %0d is %h, sent %h", taken, value, items[taken]));
      AOUT = 1'b1;
      taken = taken + 1;
      wait (ROUT === 1'b0);

      consumer_pause(taken - 1);
      AOUT = 1'b0;
    end

    // nothing more may come out
    #(SETTLE_NS);
    if (ROUT !== 1'b0 || AIN !== 1'b0)
      fail($sformatf("after %0d items ROUT %b, AIN %b", taken, ROUT, AIN));
    if (accepted != ITEMS)
      fail($sformatf("%0d items accepted, %0d taken", accepted, taken));
    if (full_count == 0)
      fail("the FIFO never filled");
    if (empty_count == 0)
      fail("the FIFO never ran empty");
    if (ring_cycles < RING_CYCLES)
      fail($sformatf("the ring ran %0d cycles, fewer than %0d", ring_cycles, RING_CYCLES));
    $display("ring %0d cycles with %0d tokens", ring_cycles, RING_TOKENS);
    $display("full %0d times, empty %0d times, most items held %0d", full_count, empty_count, most_held);
    finish_with($sformatf("PASS ub_fifo4: %0d items in order", taken));
  end

  // DOUT known and steady while ROUT is high
  reg showing = 1'b0;
  reg [7:0] shown;

  always @(ROUT or DOUT) begin
    #(STEP_NS);
    if (ROUT === 1'b1) begin
      if ($isunknown(DOUT))
        fail($sformatf("DOUT %b while ROUT is high, %0d items taken", DOUT, taken));
      if (!showing)
        shown = DOUT;
      else if (DOUT !== shown)
        fail($sformatf("DOUT moved from %h to %h while ROUT is high, %0d items taken", shown, DOUT, taken));
      showing = 1'b1;
    end else begin
      showing = 1'b0;
    end
  end

  always @(AIN or ROUT)
    if (released && ($isunknown(AIN) || $isunknown(ROUT)))
      fail($sformatf("AIN %b, ROUT %b", AIN, ROUT));

  // ring: no X, a steady token count, and its cycles counted on RING
  function automatic integer tokens(input [2:0] stages);
    integer stage;
    tokens = 0;
    for (stage = 0; stage < 3; stage = stage + 1)
      if (stages[stage] !== stages[(stage + 2) % 3])
        tokens = tokens + 1;
  endfunction

  always @(dut.ring)
    if (released) begin
      if ($isunknown(dut.ring))
        fail($sformatf("the ring is %b", dut.ring));
      else if (tokens(dut.ring) != RING_TOKENS)
        fail($sformatf("the ring is %b, with %0d tokens", dut.ring, tokens(dut.ring)));
    end

  always @(posedge RING)
    if (released)
      ring_cycles = ring_cycles + 1;

  // Bounded in simulated time: each window must see an item taken.
  initial begin : watchdog
    integer seen;
    forever begin
      seen = taken;
      #(STALL_NS);
      if (released && taken == seen)
        fail($sformatf("stalled after %0d items, %0d accepted", taken, accepted));
    end
  end
endmodule
