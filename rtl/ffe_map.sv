// FFE bank counts and group enables

module ffe_map (
  input  logic        clk,
  input  logic [7:0]  n_pu,
  input  logic [7:0]  n_pd,
  input  logic [6:0]  w_pre,
  input  logic [6:0]  w_post,
  output logic [16:0] pu_groups,
  output logic [16:0] pd_groups
);

  // Tap counts of one side, {pre, post}
  // Round each tap to half-units, halves up, and clamp it to its bank.
  function automatic logic [8:0] taps(input logic [7:0] n, input logic [6:0] pre, input logic [6:0] post);
    logic [15:0] post_share, pre_share;
    logic [4:0] n_post;
    logic [3:0] n_pre;

    post_share = (16'(post) * 16'(n) + 16'd128) >> 8;
    pre_share = (16'(pre) * 16'(n) + 16'd128) >> 8;
    n_post = (post_share > 16'd31) ? 5'd31 : post_share[4:0];
    n_pre = (pre_share > 16'd15) ? 4'd15 : pre_share[3:0];
    taps = {n_pre, n_post};
  endfunction

  // Groups of one side: main bits 0 to 7, post 8 to 12, pre 13 to 16
  // Taps larger than the count leave the main tap off. The two top main groups both weigh 64
  // quarter-units.
  function automatic logic [16:0] groups(input logic [7:0] n, input logic [8:0] tap_counts);
    logic [8:0] quarters;
    logic [7:0] n_main;

    quarters = {3'd0, tap_counts[4:0], 1'b0} + {4'd0, tap_counts[8:5], 1'b0};
    n_main = (quarters > {1'b0, n}) ? 8'd0 : n - quarters[7:0];
    groups = {tap_counts, n_main >= 8'd128, n_main >= 8'd64, n_main[5:0]};
  endfunction

  // Register the tap products halfway
  // The whole map takes about a word clock at the slow corner, so the groups follow the inputs by
  // one clock.
  logic [7:0] pu_count, pd_count;
  logic [8:0] pu_taps, pd_taps;

  always_ff @(posedge clk) begin
    pu_count <= n_pu;
    pd_count <= n_pd;
    pu_taps <= taps(n_pu, w_pre, w_post);
    pd_taps <= taps(n_pd, w_pre, w_post);
  end

  assign pu_groups = groups(pu_count, pu_taps);
  assign pd_groups = groups(pd_count, pd_taps);

endmodule
