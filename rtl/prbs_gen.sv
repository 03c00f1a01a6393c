// PRBS word generator

module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        prbs31,
  output logic [15:0] word
);

  // Seeds are the bits just before an all-ones run, so each sequence starts like buckle.prbs.
  localparam logic [30:0] SEED_PRBS7 = 31'b0101010;
  localparam logic [30:0] SEED_PRBS31 = 31'b0111000111000111000111000111000;

  // History: bit 0 is the latest bit sent, bit k the one k bits before it
  logic [30:0] history;
  logic [30:0] history_next;
  logic [15:0] word_next;

  // Make the next 16 bits after a history, forcing a 1 into an all-zero state
  function automatic logic [46:0] advance(input logic [30:0] past, input logic long);
    logic [30:0] state;
    logic [15:0] bits;
    logic bit_next;

    state = past;
    if (long ? (past == 31'd0) : (past[6:0] == 7'd0)) state[0] = 1'b1;
    for (int k = 0; k < 16; k++) begin
      bit_next = long ? (state[30] ^ state[27]) : (state[6] ^ state[5]);
      bits[k] = bit_next;
      state = {state[29:0], bit_next};
    end
    advance = {state, bits};
  endfunction

  assign {history_next, word_next} = advance(history, prbs31);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= SEED_PRBS7;
      word <= '0;
    end else if (restart) begin
      history <= prbs31 ? SEED_PRBS31 : SEED_PRBS7;
      word <= '0;
    end else begin
      history <= history_next;
      word <= word_next;
    end
  end

endmodule
