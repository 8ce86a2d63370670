// DCO control counter: the code that steers a bank of 8 DCO stages.
//
// An 8-bit up/down counter that saturates at 0 and 255 (a control loop must not wrap from the
// slowest code to the fastest), with a synchronous reset (unro12t_tdcff_x1 has no reset pin), and
// a thermometer decode of its top 3 bits: therm[i] is high when count[7:5] >= i, so code k turns
// k+1 stages on and therm[0] is always on (at least one stage drives the ring).
module counter (
  input  wire       clk,
  input  wire       rst,     // synchronous, active high: count <= 0
  input  wire       en,      // count this cycle
  input  wire       up,      // 1: count up, 0: count down
  output reg  [7:0] count,
  output wire [7:0] therm
);
  always @(posedge clk) begin
    if (rst)
      count <= 8'd0;
    else if (en) begin
      if (up && count != 8'hff)
        count <= count + 8'd1;
      else if (!up && count != 8'h00)
        count <= count - 8'd1;
    end
  end

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : g_therm
      assign therm[i] = (count[7:5] >= i);
    end
  endgenerate
endmodule
