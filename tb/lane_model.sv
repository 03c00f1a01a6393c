// Modelled lane from d8 to received words

`timescale 1ns / 1ps

module lane_model #(
  parameter int LATENCY = 3
) (
  input  logic        clk312,
  input  logic        word_clock,
  input  logic [7:0]  d8,
  input  logic        clk_en,
  input  logic [16:0] en_pu_b,
  input  logic [16:0] en_pd,
  input  logic        dead,
  output logic [15:0] rx_word
);

  logic [15:0] assembling = '0;
  logic [15:0] received = '0;
  logic [15:0] pipe [0:LATENCY - 1];
  logic driving;

  initial begin
    rx_word = '0;
    for (int k = 0; k < LATENCY; k++) pipe[k] = '0;
  end

  // The far end sees data only with the clocks running and some group enabled
  assign driving = clk_en === 1'b1 && !dead && (en_pu_b !== 17'h1ffff || en_pd !== 17'h0);

  // Capture d8 on the rising edge like the first mux2, low byte in the first half of the word
  always @(posedge clk312) begin
    if (word_clock === 1'b0) begin
      assembling[7:0] <= driving ? d8 : 8'd0;
    end else begin
      received <= {driving ? d8 : 8'd0, assembling[7:0]};
    end
  end

  // Deliver words after a fixed latency
  always @(posedge word_clock) begin
    pipe[0] <= received;
    for (int k = 1; k < LATENCY; k++) pipe[k] <= pipe[k - 1];
    rx_word <= pipe[LATENCY - 1];
  end

endmodule
