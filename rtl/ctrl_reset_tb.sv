// Ullsift control logic reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 100.0;
  localparam real STEP = 10.0;
  localparam int  UNKNOWN_CYCLES = 4;
  localparam int  RESET_CYCLES = 2;
  localparam int  SAMPLED_CYCLES = 30;
  localparam int  SHOWN_UNKNOWNS = 20;

  // release reset off the clock edges
  localparam real RELEASE_DELAY = 287.0;

  // the clock generator's ph1 after clk's edges
  localparam real PH1_RISE = 5.0;
  localparam real PH1_FALL = 1.5;

  logic clk = 1'bx;
  logic ph1 = 1'bx;
  logic reset = 1'bx;
  logic rst, strobe;
  bit   clock_on = 1'b0;

  int unknown_outputs = 0;
  int samples = 0;
  real first_sample = 0.0, last_sample = 0.0;

  ctrl dut (.clk, .reset, .ph1, .rst, .strobe);

  initial begin
    wait (clock_on);
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // ph1 stays unknown until clk is known
  always @(negedge clk)
    if (clock_on)
      ph1 <= #(PH1_RISE) 1'b1;

  always @(posedge clk)
    if (clock_on)
      ph1 <= #(PH1_FALL) 1'b0;

  // drive the inputs
  initial begin
    #(UNKNOWN_CYCLES * PERIOD);
    reset = 1'b1;
    #(RESET_CYCLES * PERIOD);
    clk = 1'b0;
    clock_on = 1'b1;
    #(RELEASE_DELAY);
    reset = 1'b0;
  end

  task automatic sample(string name, logic value);
    if (value === 1'b0 || value === 1'b1)
      return;
    unknown_outputs++;
    if (unknown_outputs <= SHOWN_UNKNOWNS)
      $display("ctrl_reset_tb: %s is %b at %0.3f ns", name, value, $realtime);
  endtask

  // Sample from the first rising clk edge after clk becomes known, with reset high. The
  // step of clk from x to 0 is not taken as that edge, although Verilog counts it as a fall.
  initial begin
    wait (clock_on);
    @(posedge clk);
    if (reset !== 1'b1)
      $fatal(1, "ctrl_reset_tb: reset is %b at the first known clk edge, expected 1", reset);
    first_sample = $realtime + 1.0;
    #1.0;
    repeat (int'(SAMPLED_CYCLES * PERIOD / STEP)) begin
      sample("rst", rst);
      sample("strobe", strobe);
      samples++;
      last_sample = $realtime;
      #(STEP);
    end

    if (samples == 0)
      $fatal(1, "ctrl_reset_tb: no samples taken");
    $display("ctrl_reset_tb: rst and strobe sampled %0d times from %0.1f ns to %0.1f ns, reset released at %0.1f ns",
             samples, first_sample, last_sample, (UNKNOWN_CYCLES + RESET_CYCLES) * PERIOD + RELEASE_DELAY);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
