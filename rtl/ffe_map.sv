// FFE bank counts and group enables

module ffe_map (
  input  logic [7:0]  n_pu,
  input  logic [7:0]  n_pd,
  input  logic [6:0]  w_pre,
  input  logic [6:0]  w_post,
  output logic [16:0] pu_groups,
  output logic [16:0] pd_groups
);

  // Groups of one side: main bits 0 to 7, post 8 to 12, pre 13 to 16
  function automatic logic [16:0] groups(input logic [7:0] n, input logic [6:0] pre, input logic [6:0] post);
    logic [15:0] post_share, pre_share;
    logic [4:0] n_post;
    logic [3:0] n_pre;
    logic [8:0] taps;
    logic [7:0] n_main;

    // Round each tap to half-units, halves up, and clamp it to its bank
    post_share = (16'(post) * 16'(n) + 16'd128) >> 8;
    pre_share = (16'(pre) * 16'(n) + 16'd128) >> 8;
    n_post = (post_share > 16'd31) ? 5'd31 : post_share[4:0];
    n_pre = (pre_share > 16'd15) ? 4'd15 : pre_share[3:0];

    // Give the main tap the rest; taps larger than the count leave the main tap off
    taps = {3'd0, n_post, 1'b0} + {4'd0, n_pre, 1'b0};
    n_main = (taps > {1'b0, n}) ? 8'd0 : n - taps[7:0];

    // The two top main groups both weigh 64 quarter-units
    groups = {n_pre, n_post, n_main >= 8'd128, n_main >= 8'd64, n_main[5:0]};
  endfunction

  assign pu_groups = groups(n_pu, w_pre, w_post);
  assign pd_groups = groups(n_pd, w_pre, w_post);

endmodule
