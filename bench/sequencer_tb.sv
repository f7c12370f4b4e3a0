`timescale 1ns / 1ps

// Self-checking bench of the sequencer against a cycle model of its wake-up
module sequencer_tb;

  localparam int NB = 25;
  localparam int NR = 100;
  localparam int NS = 16;
  localparam int PERIOD = 20;
  localparam int SEED = 20251;
  localparam int TRIALS = 40;

  // Edge counts from en and rst_n both high, through two synchronizer
  // edges and the first gated edge
  localparam int WAKE = 3;
  localparam int RESET_START = WAKE + NB;
  localparam int SHUNT_EDGE = RESET_START + NR - NS;
  localparam int READY_START = RESET_START + NR;
  localparam int LATCH_EDGE = SHUNT_EDGE - 2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic gain_lo = 1'b0;
  wire bias_en, rst, shunt, ready;

  int failures = 0;
  int edges = 0;
  int gated_edges = 0;
  int sync_edges = 0;
  realtime clock_rise_at = -1.0;
  realtime en_fall_at = -1.0;
  int seed = SEED;
  logic gain_latched = 1'b0;
  bit armed = 1'b0;
  event counted;

  sequencer #(
      .NB(NB),
      .NR(NR),
      .NS(NS)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .gain_lo(gain_lo),
      .bias_en(bias_en),
      .rst(rst),
      .shunt(shunt),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #(400 * 1000 * PERIOD);
    $fatal(1, "sequencer_tb: timed out");
  end

  // Reference model
  function automatic string state_at(int k);
    if (k < WAKE) return "SLEEP";
    if (k < RESET_START) return "BIAS";
    if (k < READY_START) return "RESET";
    return "READY";
  endfunction

  function automatic logic [3:0] outputs_at(int k, logic gain);
    if (k < WAKE) return 4'b0110;
    if (k < SHUNT_EDGE) return 4'b1110;
    if (k < READY_START) return {2'b11, gain, 1'b0};
    return {2'b10, gain, 1'b1};
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL %t: %s", $realtime, what);
  endtask

  task automatic check_state(string where);
    logic [3:0] expected = outputs_at(edges, gain_latched);
    logic [3:0] actual = {bias_en, rst, shunt, ready};

    if (actual !== expected)
      fail($sformatf("%s: outputs %b, expected %b at edge %0d", where, actual, expected, edges));
    if (dut.state.name() != state_at(edges))
      fail($sformatf("%s: state %s, expected %s at edge %0d", where, dut.state.name(),
                     state_at(edges), edges));
  endtask

  always @(negedge en or negedge rst_n) edges = 0;

  always @(negedge en) en_fall_at = $realtime;

  always @(posedge dut.gclk) gated_edges++;

  // Internal clock edges
  // A rising edge of either gated clock must come with a rising edge of clk, or
  // with en falling, where the clear holds every flop. We sort each edge 1 ps
  // later, once the bench has noted the clk edge of that time step.
  task automatic sort_edge(string name, realtime at, bit is_sync);
    #0.001;
    if (at == clock_rise_at) begin
      if (is_sync) sync_edges++;
    end else if (at != en_fall_at && armed) begin
      fail($sformatf("%s rose between clock edges, at edge %0d", name, edges));
    end
  endtask

  always @(posedge dut.sync_clk) fork sort_edge("sync_clk", $realtime, 1'b1); join_none
  always @(posedge dut.gclk) fork sort_edge("gclk", $realtime, 1'b0); join_none

  // Quiet clocks
  // In READY, and while en is low, no internal clock may move. The edge that
  // enters READY and any move at the instant en falls are the exceptions.
  task automatic check_quiet(string name, realtime at);
    #0.001;
    if (!armed) return;
    if (en === 1'b0 && at != en_fall_at)
      fail($sformatf("%s moved while en was low", name));
    else if (en === 1'b1 && rst_n === 1'b1 && edges >= READY_START &&
             !(edges == READY_START && at == clock_rise_at))
      fail($sformatf("%s moved in READY, at edge %0d", name, edges));
  endtask

  always @(dut.active_clk) fork check_quiet("active_clk", $realtime); join_none
  always @(dut.sync_clk) fork check_quiet("sync_clk", $realtime); join_none
  always @(dut.gclk) fork check_quiet("gclk", $realtime); join_none

  always @(posedge clk) begin
    int gated_before;
    bit gated_expected, sync_expected;

    clock_rise_at = $realtime;
    gated_before = gated_edges;
    edges = (rst_n && en) ? edges + 1 : 0;
    if (edges == LATCH_EDGE) gain_latched = gain_lo;
    gated_expected = edges >= WAKE && edges <= READY_START;
    sync_expected = en && (!rst_n || edges <= WAKE);
    ->counted;

    #(PERIOD / 4);
    if (armed) begin
      check_state("clock edge");
      if ((gated_edges - gated_before) != int'(gated_expected))
        fail($sformatf("%0d gated clock edges at edge %0d, expected %0d",
                       gated_edges - gated_before, edges, gated_expected));
      if (sync_edges != int'(sync_expected))
        fail($sformatf("%0d synchronizer clock edges at edge %0d, expected %0d",
                       sync_edges, edges, sync_expected));
    end
    sync_edges = 0;
  end

  // Unknown outputs
  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so
  // we look for an x in the XOR reduction instead.
  always @(bias_en or rst or shunt or ready) begin
    if (armed && ^{bias_en, rst, shunt, ready} === 1'bx)
      fail($sformatf("unknown output %b", {bias_en, rst, shunt, ready}));
  end

  // Stimulus helpers
  function automatic int pick(int low, int high);
    return low + {$random(seed)} % (high - low + 1);
  endfunction

  // Stimulus changes keep clear of the clock edge and of the model's sample
  task automatic later_in_cycle();
    #(pick(PERIOD / 4 + 1, PERIOD - 2));
  endtask

  task automatic mid_cycle();
    @(counted);
    later_in_cycle();
  endtask

  task automatic wait_edges(int count);
    repeat (count) @(counted);
  endtask

  task automatic wait_until_edge(int target);
    while (edges != target) @(counted);
  endtask

  task automatic expect_sleep_now(string what);
    #1;
    if ({bias_en, rst, shunt, ready} !== 4'b0110)
      fail($sformatf("%s: outputs %b, expected SLEEP 0110 without a clock edge", what,
                     {bias_en, rst, shunt, ready}));
    if (dut.state.name() != "SLEEP") fail($sformatf("%s: state %s", what, dut.state.name()));
  endtask

  task automatic drop_en(string what);
    mid_cycle();
    en = 1'b0;
    expect_sleep_now({"en low in ", what});
  endtask

  task automatic wake(logic gain);
    mid_cycle();
    gain_lo = gain;
    en = 1'b1;
  endtask

  // Full wake with the edges at which shunt and rst fall
  task automatic full_wake(logic gain);
    int bias_cycles = 0, reset_cycles = 0;
    int shunt_fall = -1, rst_fall = -1;
    logic shunt_was, rst_was;

    wake(gain);
    shunt_was = shunt;
    rst_was = rst;
    while (edges < READY_START) begin
      @(counted);
      #1;
      if (dut.state.name() == "BIAS") bias_cycles++;
      if (dut.state.name() == "RESET") reset_cycles++;
      if (shunt_was === 1'b1 && shunt === 1'b0) shunt_fall = edges;
      if (rst_was === 1'b1 && rst === 1'b0) rst_fall = edges;
      shunt_was = shunt;
      rst_was = rst;
    end

    if (bias_cycles != NB) fail($sformatf("BIAS lasted %0d cycles, expected %0d", bias_cycles, NB));
    if (reset_cycles != NR) fail($sformatf("RESET lasted %0d cycles, expected %0d", reset_cycles, NR));
    if (rst_fall != READY_START) fail($sformatf("rst fell at edge %0d", rst_fall));
    if (!gain && rst_fall - shunt_fall != NS)
      fail($sformatf("shunt fell at edge %0d and rst at %0d, expected %0d clocks apart",
                     shunt_fall, rst_fall, NS));
    if (shunt !== gain) fail($sformatf("shunt %b in READY with gain_lo %b", shunt, gain));

    // gain_lo toggles in READY must not reach the shunt
    repeat (6) begin
      mid_cycle();
      gain_lo = ~gain_lo;
      wait_edges(pick(1, 4));
      if (shunt !== gain) fail($sformatf("shunt followed gain_lo in READY"));
    end
    wait_edges(5);
  endtask

  // en or rst_n falling at a chosen edge of the wake-up
  task automatic interrupt_at(int target, bit use_reset, logic gain);
    string what = $sformatf("%s at edge %0d", state_at(target), target);

    wake(gain);
    wait_until_edge(target);
    later_in_cycle();
    if (use_reset) begin
      rst_n = 1'b0;
      expect_sleep_now({"rst_n low in ", what});
      wait_edges(pick(1, 5));
      mid_cycle();
      rst_n = 1'b1;
      wait_edges(WAKE + pick(0, NB + 5));
      drop_en({"restart after rst_n in ", what});
    end else begin
      en = 1'b0;
      expect_sleep_now({"en low in ", what});
    end
    wait_edges(pick(2, 6));
  endtask

  // en low for less than two clocks
  task automatic short_low_pulse(int target, int width);
    wake(1'b0);
    wait_until_edge(target);
    later_in_cycle();
    en = 1'b0;
    expect_sleep_now("short en pulse");
    #(width);
    en = 1'b1;
    wait_until_edge(READY_START + 3);
    drop_en("READY after a short en pulse");
    wait_edges(3);
  endtask

  initial begin
    int targets[$];

    $timeformat(-9, 1, " ns", 0);

    // rst_n and en start high, so that their fall gives the flops a reset edge.
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    #1 armed = 1'b1;
    expect_sleep_now("rst_n low");
    wait_edges(4);
    mid_cycle();
    rst_n = 1'b1;
    wait_edges(6);

    // en high during rst_n low
    mid_cycle();
    rst_n = 1'b0;
    en = 1'b1;
    wait_edges(5);
    mid_cycle();
    rst_n = 1'b1;
    wait_until_edge(WAKE + 4);
    drop_en("BIAS after rst_n release");
    wait_edges(3);

    // Wake with each gain
    full_wake(1'b0);
    drop_en("READY, gain_lo 0");
    wait_edges(4);
    full_wake(1'b1);
    drop_en("READY, gain_lo 1");
    wait_edges(4);

    // gain_lo changed in BIAS
    wake(1'b0);
    wait_until_edge(WAKE + 5);
    mid_cycle();
    gain_lo = 1'b1;
    wait_until_edge(READY_START + 2);
    drop_en("READY after a gain change in BIAS");
    wait_edges(3);

    // gain_lo changed after the synchronizer has taken it
    wake(1'b1);
    wait_until_edge(LATCH_EDGE);
    later_in_cycle();
    gain_lo = 1'b0;
    wait_until_edge(READY_START + 2);
    drop_en("READY after a gain change late in RESET");
    wait_edges(3);

    // en and rst_n falling in each state
    targets = '{1, 2, WAKE, WAKE + NB / 2, RESET_START - 1, RESET_START, RESET_START + NR / 2,
                SHUNT_EDGE - 1, SHUNT_EDGE, READY_START, READY_START + 7};
    foreach (targets[i]) begin
      interrupt_at(targets[i], 1'b0, targets[i] % 2);
      interrupt_at(targets[i], 1'b1, (targets[i] + 1) % 2);
    end

    // Short en pulses, with widths that never end on a clock edge
    short_low_pulse(WAKE + 2, 1);
    short_low_pulse(RESET_START + 3, 15);
    short_low_pulse(READY_START + 2, 21);

    // Random trials
    repeat (TRIALS) interrupt_at(pick(1, READY_START + 10), pick(0, 1), pick(0, 1));

    // Asynchronous reset in READY
    wake(1'b1);
    wait_until_edge(READY_START + 4);
    mid_cycle();
    rst_n = 1'b0;
    expect_sleep_now("rst_n low in READY");
    wait_edges(3);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
