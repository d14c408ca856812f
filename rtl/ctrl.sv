// Ullsift control logic

module ctrl (
  input  logic clk,
  input  logic reset,
  input  logic ph1,      // the clock generator's phase 1, high only once phase 2's switches are open
  output logic rst,
  output logic strobe
);

  logic [1:0] sync;
  logic [1:0] count;
  logic       enable;

  // synchronise the release of reset, on the falling edge so that rst falls as phase 1 starts
  always_ff @(negedge clk or posedge reset)
    if (reset)
      {rst, sync} <= 3'b111;
    else
      {rst, sync} <= {sync, 1'b0};

  // pick every fourth cycle once rst is low
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      count  <= 2'd0;
      enable <= 1'b0;
    end else if (rst) begin
      count  <= 2'd0;
      enable <= 1'b0;
    end else begin
      count  <= count + 2'd1;
      enable <= (count == 2'd3);
    end

  // Gate the strobe with clk low and with ph1 high. enable only moves just after clk
  // rises, while the gate is closed. The strobe rises with ph1, once phase 2 has ended,
  // and falls as clk rises, ahead of ph2.
  assign strobe = enable & ~clk & ph1;

endmodule
