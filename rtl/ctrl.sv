// Ullsift control logic

module ctrl (
  input  logic clk,
  input  logic reset,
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

  // Gate the strobe with clk low. enable only moves just after clk rises, while the
  // gate is closed, so the strobe rises with phase 1 and falls as clk rises, before ph2.
  assign strobe = enable & ~clk;

endmodule
