// 16:8 gearbox

module gearbox (
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        phase,
  input  logic [15:0] word,
  output logic [7:0]  d8
);

  logic [15:0] hold;

  // Take the word half a word clock after it is launched
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) hold <= '0;
    else if (phase) hold <= word;
  end

  // Launch d8 on the falling edge, low byte first, so the first mux2 captures mid-bit
  always_ff @(negedge clk312 or negedge rst_n) begin
    if (!rst_n) d8 <= '0;
    else d8 <= phase ? hold[15:8] : hold[7:0];
  end

endmodule
