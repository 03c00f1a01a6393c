// Word clocks of one code step or tap write

`timescale 1ns / 1ps

module stepper_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic driver_on = 1'b0;
  logic [7:0] target_pu, target_pd, code_pu, code_pd;
  logic [6:0] w_pre, w_post;
  logic stepping, en_load, released;
  logic [16:0] en_pu_b, en_pd, pre_en;
  integer pu_from, pu_to, pd_from, pd_to, pre, post, post_to, write_at, clocks, settled, waited;

  localparam int LIMIT = 64;

  always #3.2 clk = ~clk;

  code_stepper dut (.*);

  task automatic show(input integer clock);
    $display("clock %0d code_pu=%0d code_pd=%0d w_pre=%0d w_post=%0d en_pu_b=%h en_pd=%h pre_en=%h en_load=%b", clock,
             code_pu, code_pd, w_pre, w_post, en_pu_b, en_pd, pre_en, en_load);
  endtask

  initial begin
    if (!$value$plusargs("pu_from=%d", pu_from) || !$value$plusargs("pu_to=%d", pu_to)
        || !$value$plusargs("pd_from=%d", pd_from) || !$value$plusargs("pd_to=%d", pd_to)
        || !$value$plusargs("w_pre=%d", pre) || !$value$plusargs("w_post=%d", post))
      $fatal(1, "no +pu_from=, +pu_to=, +pd_from=, +pd_to=, +w_pre= or +w_post= given");
    if (!$value$plusargs("w_post_to=%d", post_to)) post_to = post;
    if (!$value$plusargs("write_at=%d", write_at)) write_at = 0;

    // Load the first codes with the driver off, then drive until nothing moves
    w_pre = 7'(pre);
    w_post = 7'(post);
    target_pu = 8'(pu_from);
    target_pd = 8'(pd_from);
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    driver_on <= 1'b1;
    waited = 0;
    do begin
      @(posedge clk);
      #1 waited += 1;
    end while ((stepping !== 1'b0 || code_pu != pu_from || code_pd != pd_from) && waited < LIMIT);
    if (stepping !== 1'b0) $fatal(1, "the stepper never settled on %0d / %0d", pu_from, pd_from);

    // Print a steady word clock, then move the targets and write the taps, and print every word
    // clock until the stepper has been quiet for four
    show(0);
    target_pu = 8'(pu_to);
    target_pd = 8'(pd_to);
    clocks = 0;
    settled = 0;
    while (settled < 4 && clocks < LIMIT) begin
      if (clocks == write_at) w_post = 7'(post_to);
      @(posedge clk);
      #1 clocks += 1;
      show(clocks);
      if (stepping === 1'b0 && clocks > write_at + 4) settled += 1;
      else settled = 0;
    end
    if (settled < 4) $fatal(1, "the stepper never settled on %0d / %0d", pu_to, pd_to);
    $finish;
  end

endmodule
