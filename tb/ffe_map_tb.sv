// ffe_map over a sweep of codes and taps

`timescale 1ns / 1ps

module ffe_map_tb;

  logic clk = 1'b0;
  logic [7:0] n_pu, n_pd;
  logic [6:0] w_pre, w_post;
  logic [16:0] pu_groups, pd_groups;

  ffe_map dut (.*);

  // Print every count with a spread of tap settings, one clock after it is applied
  initial begin
    for (int n = 0; n < 192; n++) begin
      for (int pre = 0; pre < 128; pre += 9) begin
        for (int post = 0; post < 128; post += 7) begin
          n_pu = 8'(n);
          n_pd = 8'(191 - n);
          w_pre = 7'(pre);
          w_post = 7'(post);
          #1 clk = 1'b1;
          #1 clk = 1'b0;
          $display("map %0d %0d %0d %0d %0d %0d", n_pu, n_pd, w_pre, w_post, pu_groups, pd_groups);
        end
      end
    end
    $finish;
  end

endmodule
