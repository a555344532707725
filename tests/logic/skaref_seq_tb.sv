`timescale 1ns / 1ps

module skaref_seq_tb #(
  parameter int CYCLE = 500             // clocks, the product's or a bench's shorter cycle
);

  localparam real PERIOD = 20_000.0;   // ns, 50 kHz
  localparam int  SHOWN  = 20;         // mismatches printed in full

  logic clk = 1'b1;
  logic en  = 1'b1;
  wire  on, conn, smp, byp, ready;

  int failures;
  bit checking;

  // The product's cycle takes the module as it is, so that the routed netlist, which has no
  // parameter, fits the same bench.
  if (CYCLE == 500) begin : product
    skaref_seq dut (.clk, .en, .on, .conn, .smp, .byp, .ready);
  end else begin : shorter
    skaref_seq #(.CYCLE(CYCLE)) dut (.clk, .en, .on, .conn, .smp, .byp, .ready);
  end

  // rising edges at every multiple of 20 us
  always #(PERIOD / 2.0) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("mismatch at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // REFERENCE MODEL
  // The first cycle starts at the second rising edge that en sees high, and every clock
  // after that is indexed from there. Any low level of en starts over.
  int unsigned edges_high;
  int unsigned furthest;
  int unsigned first_ends;

  always @(posedge clk) if (en === 1'b1) edges_high++;
  always @(negedge en) edges_high = 0;

  function automatic logic [4:0] expected(input int unsigned edges);
    int unsigned index, n;
    if (edges < 2) return 5'b00000;
    index = edges - 2;
    n = index % CYCLE;
    // {on, conn, smp, byp, ready}
    if (index < CYCLE)
      return {n <= 24, n <= 23, n <= 19, n <= 23, 1'b0};
    return {n <= 4, n == 3 || n == 4, n == 4, 1'b0, 1'b1};
  endfunction

  function automatic string show(input logic [4:0] phases);
    return $sformatf("on %b conn %b smp %b byp %b ready %b",
                     phases[4], phases[3], phases[2], phases[1], phases[0]);
  endfunction

  // COMPARISON, TWICE A CLOCK
  logic [4:0] previous;
  bit         switches_open;
  int unsigned order_seen;

  always @(negedge en) begin
    previous      = '0;
    switches_open = 1'b0;
  end

  task automatic compare;
    logic [4:0] actual, model;
    actual = {on, conn, smp, byp, ready};
    model  = expected(edges_high);
    if (actual !== model)
      fail($sformatf("got %s, model %s (rising edges since en %0d)",
                     show(actual), show(model), edges_high));
  endtask

  task automatic check_order;
    if (edges_high >= 2 && edges_high - 2 > furthest) furthest = edges_high - 2;
    if (edges_high == 2 + 24) first_ends++;

    // end of the first cycle
    if (switches_open) begin
      if (on !== 1'b0) fail("on still high two clocks after the switches opened");
      switches_open = 1'b0;
    end
    if (previous[1] === 1'b1 && byp === 1'b0) begin
      if (on !== 1'b1 || conn !== 1'b0 || smp !== 1'b0)
        fail($sformatf("switches did not open alone one clock before on fell: %s",
                       show({on, conn, smp, byp, ready})));
      switches_open = 1'b1;
      order_seen++;
    end

    // regular window
    if (ready === 1'b1) begin
      if (previous[3] === 1'b0 && conn === 1'b1 && smp !== 1'b0)
        fail("smp rose with conn in a regular cycle");
      if (previous[3] === 1'b1 && previous[2] === 1'b0 && conn === 1'b1 && smp !== 1'b1)
        fail("smp did not follow conn by one clock");
      if (previous[4] === 1'b1 && on === 1'b0 && (previous[3:2] !== 2'b11 || {conn, smp} !== 2'b00))
        fail("smp, conn and on did not fall on one edge");
    end
    previous = {on, conn, smp, byp, ready};
  endtask

  always @(posedge clk) begin
    #(PERIOD * 0.05);
    if (checking) begin
      compare;
      if (en === 1'b1) check_order;
    end
    #(PERIOD * 0.70);
    if (checking) compare;
  end

  // OUTPUTS MOVE ONLY ON A RISING EDGE OR A RESET
  realtime last_rise, last_en_fall;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge en) last_en_fall = $realtime;

  always @(on, conn, smp, byp, ready)
    if (checking && $realtime != last_rise && $realtime != last_en_fall)
      fail("an output moved away from a rising clock edge");

  // LATENCY FROM EN TO THE FIRST ON
  realtime en_rise;
  bit      awaiting_on;

  always @(posedge en) begin
    en_rise     = $realtime;
    awaiting_on = 1'b1;
  end

  always @(posedge on)
    if (checking && awaiting_on) begin
      awaiting_on = 1'b0;
      if ($realtime - en_rise > 2.0 * PERIOD)
        fail($sformatf("first on came %0.3f us after en", ($realtime - en_rise) / 1000.0));
    end

  // STIMULUS
  task automatic set_en_at(input real time_us, input logic level);
    #(time_us * 1000.0 - $realtime);
    en = level;
  endtask

  initial begin
    // registers start unknown, and a reset clears them
    set_en_at(5.0, 1'b0);
    checking = 1'b1;

    // first cycle and two regular cycles, then en drops as conn closes in the third
    set_en_at(30.0, 1'b1);
    set_en_at(30_125.0, 1'b0);
    set_en_at(30_187.0, 1'b1);

    // en drops inside the first cycle
    set_en_at(30_427.0, 1'b0);
    set_en_at(30_433.0, 1'b1);

    // 100 ns low glitch in the hold of the next regular cycle
    set_en_at(45_463.0, 1'b0);
    set_en_at(45_463.1, 1'b1);

    // low glitch across a rising edge, at the regular sample clock
    set_en_at(55_599.0, 1'b0);
    set_en_at(55_601.0, 1'b1);
    set_en_at(57_645.0, 1'b0);

    // high glitches while off, one of them across a rising edge
    set_en_at(57_705.0, 1'b1);
    set_en_at(57_707.0, 1'b0);
    set_en_at(57_739.0, 1'b1);
    set_en_at(57_741.0, 1'b0);

    // en rising just before and just after an edge
    set_en_at(57_779.5, 1'b1);
    set_en_at(58_403.0, 1'b0);
    set_en_at(58_420.5, 1'b1);

    // 1 ns low glitch in a regular hold, then a first cycle and two regular cycles
    set_en_at(74_463.0, 1'b0);
    set_en_at(74_463.001, 1'b1);
    #(30_100_000.0);

    if (order_seen != first_ends || first_ends == 0)
      fail($sformatf("phase order seen at %0d of %0d first-cycle ends", order_seen, first_ends));
    if (furthest < 3 * CYCLE - 1)
      fail($sformatf("stimulus reached only clock %0d after en", furthest));
    $display("first-cycle ends checked: %0d, furthest clock: %0d", first_ends, furthest);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
