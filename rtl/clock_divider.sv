// Word clock divider

module clock_divider (
  input  logic clk312,
  input  logic rst_n,
  output logic clk_word
);

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) clk_word <= 1'b0;
    else clk_word <= ~clk_word;
  end

endmodule
