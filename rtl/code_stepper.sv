// Driver code stepper

module code_stepper #(
  parameter logic [7:0] RESET_CODE = 8'd96
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        driver_on,
  input  logic [7:0]  target_pu,
  input  logic [7:0]  target_pd,
  input  logic [6:0]  w_pre,
  input  logic [6:0]  w_post,
  output logic [7:0]  code_pu,
  output logic [7:0]  code_pd,
  output logic        stepping,
  output logic [16:0] en_pu_b,
  output logic [16:0] en_pd,
  output logic [16:0] pre_en,
  output logic        en_load,
  output logic        released
);

  // One quarter-unit toward the target
  function automatic logic [7:0] toward(input logic [7:0] code, input logic [7:0] target);
    if (target > code) toward = code + 8'd1;
    else if (target < code) toward = code - 8'd1;
    else toward = code;
  endfunction

  logic [7:0] plan_pu, plan_pd, map_pu, map_pd, word_pu, word_pd, next_pu, next_pd, want_pu, want_pd;
  logic [16:0] mapped_pu, mapped_pd, word_pu_groups, word_pd_groups, next_pu_groups, next_pd_groups;
  logic [16:0] drive_pu_b, drive_pd, following_pu, following_pd, now_on, before_on;
  logic fresh, differs, quiet, take;

  // Map the planned codes over two word clocks
  // The map registers its tap products, and its groups are registered here with the codes they
  // came from, so every word the stepper can take is the map of one set of codes and taps.
  ffe_map u_map (.clk, .n_pu(plan_pu), .n_pd(plan_pd), .w_pre, .w_post, .pu_groups(mapped_pu), .pd_groups(mapped_pd));

  always_ff @(posedge clk) begin
    map_pu <= plan_pu;
    map_pd <= plan_pd;
    word_pu <= map_pu;
    word_pd <= map_pd;
    word_pu_groups <= mapped_pu;
    word_pd_groups <= mapped_pd;
  end

  // Take a mapped word one step on from the next word
  // A word mapped from an older plan is left alone, so the codes never move by more than a
  // quarter-unit. A tap write gives a new word on the same codes and is taken the same way, but
  // only once the last word has been driven for a word clock, so that every change gets its own
  // leading and trailing pre-driver word clock.
  assign want_pu = toward(next_pu, target_pu);
  assign want_pd = toward(next_pd, target_pd);
  assign fresh = word_pu == want_pu && word_pd == want_pd;
  assign differs = word_pu_groups != next_pu_groups || word_pd_groups != next_pd_groups || word_pu != next_pu
                   || word_pd != next_pd;
  assign quiet = next_pu_groups == ~en_pu_b && next_pd_groups == en_pd && !en_load;
  assign take = driver_on && fresh && differs && quiet;

  // Drive the next word a word clock after it is taken, and every group off at once with the driver off
  assign following_pu = !driver_on ? '0 : take ? word_pu_groups : next_pu_groups;
  assign following_pd = !driver_on ? '0 : take ? word_pd_groups : next_pd_groups;
  assign drive_pu_b = driver_on ? ~next_pu_groups : '1;
  assign drive_pd = driver_on ? next_pd_groups : '0;

  // Register the plan, the words and the pre-driver enables
  // A pre-driver is on from a word clock before its group turns on to a word clock after it turns
  // off, so pre_en takes the groups of the next word, the driven word and the two driven before it.
  assign now_on = ~en_pu_b | en_pd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      plan_pu <= RESET_CODE;
      plan_pd <= RESET_CODE;
      next_pu <= RESET_CODE;
      next_pd <= RESET_CODE;
      next_pu_groups <= '0;
      next_pd_groups <= '0;
      code_pu <= RESET_CODE;
      code_pd <= RESET_CODE;
      en_pu_b <= '1;
      en_pd <= '0;
      before_on <= '0;
      pre_en <= '0;
      en_load <= 1'b0;
    end else begin
      plan_pu <= driver_on ? want_pu : target_pu;
      plan_pd <= driver_on ? want_pd : target_pd;
      next_pu <= !driver_on ? target_pu : take ? word_pu : next_pu;
      next_pd <= !driver_on ? target_pd : take ? word_pd : next_pd;
      next_pu_groups <= following_pu;
      next_pd_groups <= following_pd;
      code_pu <= driver_on ? next_pu : target_pu;
      code_pd <= driver_on ? next_pd : target_pd;
      en_pu_b <= drive_pu_b;
      en_pd <= drive_pd;
      before_on <= now_on;
      pre_en <= following_pu | following_pd | ~drive_pu_b | drive_pd | now_on | before_on;
      en_load <= drive_pu_b != en_pu_b || drive_pd != en_pd;
    end
  end

  assign stepping = code_pu != target_pu || code_pd != target_pd || en_load || pre_en != now_on
                    || (driver_on && differs) || next_pu_groups != ~en_pu_b || next_pd_groups != en_pd;
  assign released = !driver_on && pre_en == '0 && !en_load && en_pu_b == '1 && en_pd == '0;

endmodule
