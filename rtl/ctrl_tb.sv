// Ullsift control logic testbench

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 100.0;
  localparam real PI = 3.14159265358979323846;
  localparam int  CYCLES = 200;
  localparam real FINISH = CYCLES * PERIOD + 0.75 * PERIOD;
  localparam int  STROBE_CYCLES = 4;
  localparam int  SHOWN_FAILURES = 20;

  // The clock generator's ph1 rises once phase 2 has ended, after clk falls, and falls
  // after clk rises. Phase 1 is checked once ph1 is high.
  localparam real PH1_RISE = 5.0;
  localparam real PH1_FALL = 1.5;
  localparam real PHASE1_CHECK = 10.0;

  // rst falls on the third falling clk edge after reset falls, one edge each for the two
  // synchroniser flops and the output register. reset falls anywhere in a cycle, so that
  // edge comes two to three cycles after it.
  localparam int  RELEASE_EDGES = 3;

  // Assert and release reset off the clock edges, the first pulse in phase 1 and the
  // second in phase 2. The second one stays clear of phase 1, so it cannot cut a strobe short.
  localparam real FIRST_ASSERT = 13.0;
  localparam real FIRST_RELEASE = 437.0;
  localparam real SECOND_ASSERT = 8068.0;
  localparam real SECOND_RELEASE = 8891.0;

  // input tone
  localparam real AMPLITUDE = 0.5;
  localparam real TONE = 170e3;

  logic       clk = 1'b0;
  logic       ph1 = 1'b1;
  logic       reset = 1'b0;
  logic       rst, strobe;
  logic [5:0] trim = 6'd32;
  real        vin = 0.0;
  real        vout;

  ctrl dut (.clk, .reset, .ph1, .rst, .strobe);
  ullsift_model model (.clk, .rst, .trim, .vin, .vout);

  // results
  int failures = 0;
  int rst_checks = 0, strobe_checks = 0, edge_checks = 0, value_checks = 0;
  int strobes = 0, expected_strobes = 0, least_strobes = 0;

  // edges seen
  bit   armed = 1'b0;
  real  clk_rise = -1.0, clk_fall = -1.0, ph1_rise = -1.0;
  real  reset_rise = -1.0, reset_fall = -1.0;
  real  rst_fall = -1.0, strobe_rise = -1.0, strobe_fall = -1.0;
  int   falls_since_release = 0, rst_fall_edges = 0;
  bit   rst_fell = 1'b0, strobe_fell = 1'b0;
  logic strobe_was = 1'b0;
  int   cycle = 0;

  // held values
  real captured = 0.0;
  real phase1_vout = 0.0;

  task automatic fail(string message);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("ctrl_tb: failure at %0.3f ns: %s", $realtime, message);
  endtask

  always #(PERIOD / 2.0) clk = ~clk;

  // the clock generator's phase 1
  always @(negedge clk)
    ph1 <= #(PH1_RISE) 1'b1;

  always @(posedge clk)
    ph1 <= #(PH1_FALL) 1'b0;

  // drive vin mid phase 1
  always @(negedge clk) begin
    #(PERIOD / 4.0);
    vin = AMPLITUDE * $sin(2.0 * PI * TONE * $realtime * 1e-9);
  end

  // record clock and reset edges
  always @(posedge clk)
    clk_rise = $realtime;

  always @(posedge ph1)
    ph1_rise = $realtime;

  always @(negedge clk) begin
    clk_fall = $realtime;
    if (reset === 1'b0)
      falls_since_release++;
  end

  always @(negedge reset)
    falls_since_release = 0;

  // follow rst
  always @(posedge rst)
    if (armed && $realtime != reset_rise)
      fail("rst rose without reset");

  always @(negedge rst)
    if (armed) begin
      rst_fall = $realtime;
      rst_fall_edges = falls_since_release;
      rst_fell = 1'b1;
    end

  // Capture vout on the strobe's fall, as the ADC does. The clock edge that moves the
  // strobe may not have been recorded yet in this time step, so edge times are compared later.
  always @(strobe) begin
    if (armed && strobe === 1'b1 && strobe_was !== 1'b1) begin
      strobes++;
      strobe_rise = $realtime;
      if (clk !== 1'b0)
        fail("strobe rose while clk is high");
      if (ph1 !== 1'b1)
        fail("strobe rose while ph1 is low");
      if (rst !== 1'b0)
        fail("strobe rose while rst is high");
    end
    if (armed && strobe !== 1'b1 && strobe_was === 1'b1) begin
      captured = vout;
      strobe_fall = $realtime;
      strobe_fell = 1'b1;
    end
    strobe_was = strobe;
  end

  // check rst
  task automatic check_rst();
    logic expected;
    real delay;
    rst_checks++;
    expected = reset === 1'b1 || falls_since_release < RELEASE_EDGES;
    if (rst !== expected)
      fail($sformatf("rst is %b, expected %b", rst, expected));
    if (!rst_fell)
      return;

    rst_fell = 1'b0;
    delay = rst_fall - reset_fall;
    if (rst_fall != clk_fall)
      fail($sformatf("rst fell at %0.3f ns, not on a falling clk edge", rst_fall));
    else if (rst_fall_edges != RELEASE_EDGES)
      fail($sformatf("rst fell on falling clk edge %0d after reset fell, expected %0d",
                     rst_fall_edges, RELEASE_EDGES));
    if (delay < 2.0 * PERIOD || delay > 3.0 * PERIOD)
      fail($sformatf("rst fell %0.3f ns after reset, not two to three cycles", delay));
  endtask

  // check the last strobe's fall and the value held on it
  task automatic check_strobe_fall();
    if (!strobe_fell)
      return;
    strobe_fell = 1'b0;
    edge_checks++;
    if (strobe_fall != clk_rise)
      fail($sformatf("strobe fell at %0.3f ns, the last rising clk edge was at %0.3f ns",
                     strobe_fall, clk_rise));
    value_checks++;
    if (captured != phase1_vout)
      fail($sformatf("value held at the strobe's fall is %.9f V, the phase-1 output was %.9f V",
                     captured, phase1_vout));
  endtask

  // check phase 1, once ph1 is high
  task automatic check_phase1();
    logic expected;
    check_strobe_fall();
    check_rst();
    phase1_vout = vout;

    // The first strobe comes in the fourth phase 1 after the one in which rst falls.
    expected = 1'b0;
    if (rst === 1'b0) begin
      cycle = rst_fall == clk_fall ? 0 : cycle + 1;
      expected = cycle > 0 && cycle % STROBE_CYCLES == 0;
    end
    if (expected)
      expected_strobes++;

    strobe_checks++;
    if (strobe !== expected)
      fail($sformatf("strobe is %b in phase 1, expected %b (cycle %0d after release)",
                     strobe, expected, cycle));
    else if (expected && strobe_rise != ph1_rise)
      fail($sformatf("strobe rose at %0.3f ns, ph1 rose at %0.3f ns", strobe_rise, ph1_rise));
  endtask

  // check phase 2, 1 ns after clk rises
  task automatic check_phase2();
    check_strobe_fall();
    check_rst();
    strobe_checks++;
    if (strobe !== 1'b0)
      fail($sformatf("strobe is %b in phase 2", strobe));
  endtask

  always @(negedge clk) begin
    #(PHASE1_CHECK);
    if (armed)
      check_phase1();
  end

  always @(posedge clk) begin
    #1.0;
    if (armed)
      check_phase2();
  end

  // pulse reset
  task automatic pulse_reset(real assert_at, real release_at);
    #(assert_at - $realtime);
    reset_rise = $realtime;
    reset = 1'b1;
    #0.001;
    rst_checks++;
    if (rst !== 1'b1)
      fail($sformatf("rst is %b 1 ps after reset rose", rst));
    armed = 1'b1;

    #(release_at - $realtime);
    reset_fall = $realtime;
    reset = 1'b0;
  endtask

  // least strobes after a release
  // rst falls at most three cycles after the release, and the last strobe's phase 1 must
  // end inside the window.
  function automatic int window_strobes(real released, real window_end);
    return $rtoi((window_end - released - (RELEASE_EDGES + 0.5) * PERIOD) / (STROBE_CYCLES * PERIOD));
  endfunction

  initial begin
    pulse_reset(FIRST_ASSERT, FIRST_RELEASE);
    pulse_reset(SECOND_ASSERT, SECOND_RELEASE);
    #(FINISH - $realtime);

    // check the strobe count
    least_strobes = window_strobes(FIRST_RELEASE, SECOND_ASSERT) + window_strobes(SECOND_RELEASE, FINISH);
    if (strobes < least_strobes || expected_strobes < least_strobes)
      fail($sformatf("%0d strobes seen, %0d scheduled, at least %0d expected",
                     strobes, expected_strobes, least_strobes));
    if (value_checks != strobes)
      fail($sformatf("%0d strobes seen, %0d held values compared", strobes, value_checks));

    $display("ctrl_tb: %0d cycles, %0d rst checks, %0d strobe level checks, %0d strobe edge checks",
             CYCLES, rst_checks, strobe_checks, edge_checks);
    $display("ctrl_tb: %0d strobes seen, %0d scheduled, at least %0d expected, %0d held values compared",
             strobes, expected_strobes, least_strobes, value_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
