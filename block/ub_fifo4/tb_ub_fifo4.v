// tb_ub_fifo4: two random producers through the merge, a random consumer, and the ring, on the cells' models
`timescale 1ns / 1ps
module tb_ub_fifo4;
  localparam ITEMS = 256;
  localparam PRODUCERS = 2;
  localparam PER_PRODUCER = ITEMS / PRODUCERS;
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

  // The producers' requests start unknown and go low during reset, which is what clears the
  // mutex, since it has no reset of its own.
  reg RESET_B = 1'b0;
  reg [1:PRODUCERS] RIN = {PRODUCERS{1'bx}};
  reg [7:0] DIN [1:PRODUCERS];
  reg AOUT = 1'b0;
  wire [1:PRODUCERS] AIN;
  wire ROUT, RING;
  wire [7:0] DOUT;
  wire [1:PRODUCERS] grants;

  ub_fifo4 dut (
    .RESET_B(RESET_B),
    .RIN1(RIN[1]), .AIN1(AIN[1]), .DIN1(DIN[1]),
    .RIN2(RIN[2]), .AIN2(AIN[2]), .DIN2(DIN[2]),
    .ROUT(ROUT), .AOUT(AOUT), .DOUT(DOUT), .RING(RING)
  );

  assign grants = {dut.grant_1, dut.grant_2};

  // the self-timed ring starts from 1, 0, 0, 0 and keeps two neighbours that differ
  localparam RING_STAGES = 4;
  localparam RING_START = 4'b0001;
  localparam RING_TOKENS = 2;
  localparam RING_CYCLES = 1000;

  // Bit 7 names the producer and bits 6 to 0 are a shuffle of 0 to 127, so each producer's
  // values are distinct and a lost, repeated or reordered item always shows.
  reg [7:0] items [1:PRODUCERS][0:PER_PRODUCER-1];
  integer data_seed = 32'h5eed_0d47;
  integer consumer_seed = 32'h0000_2468;

  integer accepted = 0;
  integer taken = 0;
  integer delivered [1:PRODUCERS];
  integer most_held = 0;
  integer full_count = 0;
  integer empty_count = 0;
  integer ring_cycles = 0;
  reg released = 1'b0;
  reg over = 1'b0;

  // Arbitration: requests that found the other grant high, grants given while the other request
  // was high too, and those of them whose requests rose in the same time step
  realtime raised [1:PRODUCERS];
  integer waits [1:PRODUCERS];
  integer contests = 0;
  integer together = 0;
  integer wins [1:PRODUCERS];
  integer together_wins [1:PRODUCERS];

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

  // Pauses in ps. Each block of 32 items of the merged stream sets each side's pace: both fast, a
  // slow consumer that fills the FIFO, slow producers that run it empty, then both over the whole
  // range. The floor keeps DIN held past the bank's closing, which the zero-delay kit models put
  // in the step where AIN rises.
  localparam PAUSE_MIN_PS = 100;
  localparam FAST_MAX_PS = 600;
  localparam SLOW_MIN_PS = 5000;
  localparam SLOW_MAX_PS = 30000;

  function automatic integer pause_ps(input integer position, input bit producing, input [31:0] draw);
    integer regime, low, high;
    regime = (position / BLOCK) % 4;
    low = PAUSE_MIN_PS;
    high = FAST_MAX_PS;
    if (regime == (producing ? 2 : 1)) begin
      low = SLOW_MIN_PS;
      high = SLOW_MAX_PS;
    end
    if (regime == 3)
      high = SLOW_MAX_PS;
    pause_ps = low + draw % (high - low + 1);
  endfunction

  task automatic consumer_pause(input integer item);
    #(pause_ps(item, 1'b0, $random(consumer_seed)) / 1000.0);
  endtask

  initial begin : data
    integer producer, item, other;
    reg [6:0] order [0:PER_PRODUCER-1];
    reg [6:0] swap;
    for (producer = 1; producer <= PRODUCERS; producer = producer + 1) begin
      for (item = 0; item < PER_PRODUCER; item = item + 1)
        order[item] = item;
      for (item = PER_PRODUCER - 1; item > 0; item = item - 1) begin
        other = $unsigned($random(data_seed)) % (item + 1);
        swap = order[item];
        order[item] = order[other];
        order[other] = swap;
      end
      for (item = 0; item < PER_PRODUCER; item = item + 1)
        items[producer][item] = {producer == 2, order[item]};
      delivered[producer] = 0;
      waits[producer] = 0;
      wins[producer] = 0;
      together_wins[producer] = 0;
    end
  end

  // reset
  initial begin : reset
    #(RESET_NS / 2);
    RIN = {PRODUCERS{1'b0}};
    #(RESET_NS / 2);
    if (dut.control !== {STAGES{1'b0}} || AIN !== 2'b00 || ROUT !== 1'b0)
      fail($sformatf("after reset controllers %b, AIN %b, ROUT %b", dut.control, AIN, ROUT));
    if (grants !== 2'b00)
      fail($sformatf("after reset the grants are %b", grants));
    if (dut.ring !== RING_START)
      fail($sformatf("after reset the ring is %b, not %b", dut.ring, RING_START));
    RESET_B = 1'b1;
    #(RESET_NS);
    if (dut.control !== {STAGES{1'b0}} || AIN !== 2'b00 || ROUT !== 1'b0)
      fail($sformatf("after release controllers %b, AIN %b, ROUT %b", dut.control, AIN, ROUT));
    released = 1'b1;
  end

  // Producers, each with its own seed. Over the second half of the stream they meet before
  // every request and raise it in the same time step, so the mutex sees requests that rise together.
  // At every second meeting producer 1 raises its request one delta step later, because the mutex
  // model gives G1 a tie that it sees in a single evaluation, and this way each producer wins some.
  genvar producer;
  generate
    for (producer = 1; producer <= PRODUCERS; producer = producer + 1) begin : producers
      integer seed = producer == 1 ? 32'h0000_1357 : 32'h0000_9bdf;
      integer arrivals = 0;
      integer item, held;

      task automatic pause(input integer item);
        #(pause_ps(2 * item, 1'b1, $random(seed)) / 1000.0);
      endtask

      initial begin
        DIN[producer] = 8'bx;
        wait (released);
        for (item = 0; item < PER_PRODUCER; item = item + 1) begin
          DIN[producer] = items[producer][item];
          pause(item);
          if (2 * item >= ITEMS / 2) begin
            arrivals = arrivals + 1;
            wait (producers[PRODUCERS + 1 - producer].arrivals >= arrivals);
            if (producer == 1 && arrivals % 2 == 0)
              #0;
          end

          held = accepted - taken;
          if (held >= CAPACITY)
            full_count = full_count + 1;
          if (grants[PRODUCERS + 1 - producer] === 1'b1)
            waits[producer] = waits[producer] + 1;
          raised[producer] = $realtime;
          RIN[producer] = 1'b1;
          wait (AIN[producer] === 1'b1);
          accepted = accepted + 1;
          held = accepted - taken;
          if (held > most_held)
            most_held = held;

          pause(item);
          DIN[producer] = 8'bx;
          RIN[producer] = 1'b0;
          wait (AIN[producer] === 1'b0);
        end
      end
    end
  endgenerate

  // consumer: each item must be the next one its producer sent
  initial begin : consumer
    reg [7:0] value;
    integer source;
    wait (released);
    while (taken < ITEMS) begin
      consumer_pause(taken);
      if (ROUT !== 1'b1 && accepted == taken)
        empty_count = empty_count + 1;
      wait (ROUT === 1'b1);

      consumer_pause(taken);
      value = DOUT;
      source = value[7] + 1;
      if ($isunknown(value))
        fail($sformatf("item %0d is %b", taken, value));
      else if (delivered[source] >= PER_PRODUCER)
        fail($sformatf("item %0d is %h, after producer %0d sent all %0d items", taken, value, source, PER_PRODUCER));
      else if (value !== items[source][delivered[source]])
        fail($sformatf("item %0d is %h, producer %0d sent %h as its item %0d", taken, value, source,
                       items[source][delivered[source]], delivered[source]));
      delivered[source] = delivered[source] + 1;
      AOUT = 1'b1;
      taken = taken + 1;
      wait (ROUT === 1'b0);

      consumer_pause(taken - 1);
      AOUT = 1'b0;
    end

    // nothing more may come out
    #(SETTLE_NS);
    if (ROUT !== 1'b0 || AIN !== 2'b00)
      fail($sformatf("after %0d items ROUT %b, AIN %b", taken, ROUT, AIN));
    if (accepted != ITEMS)
      fail($sformatf("%0d items accepted, %0d taken", accepted, taken));
    if (full_count == 0)
      fail("the FIFO never filled");
    if (empty_count == 0)
      fail("the FIFO never ran empty");
    if (together == 0)
      fail("the requests never rose together");
    if (wins[1] == 0 || wins[2] == 0)
      fail($sformatf("of %0d contests producer 1 won %0d and producer 2 won %0d", contests, wins[1], wins[2]));
    if (ring_cycles < RING_CYCLES)
      fail($sformatf("the ring ran %0d cycles, fewer than %0d", ring_cycles, RING_CYCLES));
    $display("ring %0d cycles with %0d tokens", ring_cycles, RING_TOKENS);
    $display("full %0d times, empty %0d times, most items held %0d", full_count, empty_count, most_held);
    $display("a request waited for the other grant %0d times from producer 1 and %0d times from producer 2",
             waits[1], waits[2]);
    $display("both requested at once %0d times, producer 1 won %0d and producer 2 won %0d",
             contests, wins[1], wins[2]);
    $display("both requested in the same time step %0d times, producer 1 won %0d and producer 2 won %0d",
             together, together_wins[1], together_wins[2]);
    finish_with($sformatf("PASS ub_fifo4: %0d items in order, %0d from producer 1 and %0d from producer 2",
                          taken, delivered[1], delivered[2]));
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

  // mutex: at most one grant, and which producer won when both asked
  always @(grants)
    if (released) begin
      if ($isunknown(grants))
        fail($sformatf("the grants are %b", grants));
      else if (grants == 2'b11)
        fail($sformatf("both grants high, %0d items accepted", accepted));
    end

  task automatic granted(input integer winner);
    integer loser;
    loser = PRODUCERS + 1 - winner;
    if (released && RIN[loser] === 1'b1) begin
      contests = contests + 1;
      wins[winner] = wins[winner] + 1;
      if (raised[loser] == raised[winner]) begin
        together = together + 1;
        together_wins[winner] = together_wins[winner] + 1;
      end
    end
  endtask

  always @(posedge grants[1])
    granted(1);

  always @(posedge grants[2])
    granted(2);

  // ring: no X, a steady token count, and its cycles counted on RING
  function automatic integer tokens(input [RING_STAGES-1:0] stages);
    integer stage;
    tokens = 0;
    for (stage = 0; stage < RING_STAGES; stage = stage + 1)
      if (stages[stage] !== stages[(stage + RING_STAGES - 1) % RING_STAGES])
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
