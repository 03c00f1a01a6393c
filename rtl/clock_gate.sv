// Latch clock gate

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  // Take the enable only while the clock is low, so the gated clock never glitches
  always_latch begin
    if (!clk) enable_latched <= enable;
  end

  assign gated = clk & enable_latched;

endmodule
