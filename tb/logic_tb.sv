// Self-checking testbench of tx_core

`timescale 1ns / 1ps

module logic_tb;

  `include "tx_core_ports.svh"
  logic [15:0] rx_word;
  logic dead = 1'b0;

  `include "register_bus.svh"

  localparam int LIMIT = 4000;

  always #1.6 clk312 = ~clk312;

  tx_core dut (.*);

  replica_model replica (.*);

  lane_model lane (.clk312, .word_clock, .d8, .clk_en, .en_pu_b, .en_pd, .dead, .rx_word);

  integer failures = 0;

  `include "track_checks.svh"

  task automatic fail(input string what);
    failures += 1;
    $display("FAIL %s", what);
  endtask

  task automatic wait_words(input integer count);
    repeat (count) @(posedge word_clock);
  endtask

  // Mark output bits that are x or z
  function automatic logic [164:0] unknown_bits();
    logic [164:0] outputs;

    outputs = {word_clock, reg_rdata, payload_ready, rx_lock, rx_error, d8, clk_en, en_pu_b, en_pd, pre_en, en_load,
               rcode_pua, rcode_pub, rcode_pd, cal_en, cal_sel, cal_swap, cal_clk, vref_en};
    for (int k = 0; k < 165; k++) unknown_bits[k] = outputs[k] !== 1'b0 && outputs[k] !== 1'b1;
  endfunction

  // Main bank quarter-units of one code, rounded as the bank map does
  function automatic integer main_quarters(input integer n, input integer pre, input integer post);
    integer n_post, n_pre;

    n_post = (post * n + 128) / 256;
    n_pre = (pre * n + 128) / 256;
    if (n_post > 31) n_post = 31;
    if (n_pre > 15) n_pre = 15;
    main_quarters = n - 2 * n_post - 2 * n_pre;
  endfunction

  // Write w_post and let the stepper take the new word
  task automatic write_post(input integer w_pre, input integer post);
    write_reg(TAPS, {1'b0, 7'(post), 1'b0, 7'(w_pre)});
    wait_words(12);
  endtask

  // Wait for lock, then check a stretch of error-free words
  task automatic check_data(input string name, input integer words);
    logic [15:0] errors;
    integer waited;

    waited = 0;
    while (rx_lock !== 1'b1 && waited < 200) begin
      @(posedge word_clock);
      waited += 1;
    end
    if (rx_lock !== 1'b1) fail({name, " never locked"});
    write_reg(ERRORS, 16'd0);
    wait_words(words);
    read_reg(ERRORS, errors);
    $display("data %s lock_words=%0d errors=%0d words=%0d locked=%0d", name, waited, errors, words, rx_lock);
    if (errors != 0 || rx_lock !== 1'b1) fail({name, " data had errors or lost lock"});
  endtask

  // Feed user words while the core is ready
  logic [15:0] sent [0:255];
  integer sent_count = 0;

  always @(posedge word_clock) begin
    if (payload_ready && sent_count < 256) begin
      sent[sent_count] = payload;
      sent_count += 1;
      payload <= payload * 16'd25173 + 16'd13849;
    end
  end

  integer core_edges = 0;

  always @(posedge dut.core_clock) core_edges += 1;

  initial begin : scenario
    string second_table, far_table;
    integer expect_pu, expect_pd, expect2_pu, expect2_pd, w_pre, w_post;
    logic [164:0] unknown;
    integer waited, wake_clocks, dead_clocks, lost, matched, first, carry_post;
    logic [15:0] codes, taps, status, codes_after, taps_after, errors;
    logic [33:0] enables_before;
    logic [65:0] difference;

    if (!$value$plusargs("table2=%s", second_table) || !$value$plusargs("table3=%s", far_table))
      $fatal(1, "no +table2= or +table3= file given");
    if (!$value$plusargs("expect_pu=%d", expect_pu) || !$value$plusargs("expect_pd=%d", expect_pd)
        || !$value$plusargs("expect2_pu=%d", expect2_pu) || !$value$plusargs("expect2_pd=%d", expect2_pd)
        || !$value$plusargs("w_pre=%d", w_pre) || !$value$plusargs("w_post=%d", w_post))
      $fatal(1, "expected codes or taps not given");

    // Reset, and mark every output bit that is unknown in reset or in the 16 word clocks after it
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk312);
    unknown = unknown_bits();
    rst_n <= 1'b1;
    repeat (16) begin
      @(posedge word_clock);
      #1 unknown |= unknown_bits();
    end
    $display("step reset unknown_bits=%0d", $countones(unknown));
    $display("figure reset_unknown_bits=%0d", $countones(unknown));
    if (replica.table_errors != 0) $fatal(1, "replica table not read");

    // Calibrate and run
    write_reg(TAPS, {1'b0, 7'(w_post), 1'b0, 7'(w_pre)});
    write_reg(CONTROL, RUN);
    waited = 0;
    while (dut.running !== 1'b1 && waited < LIMIT) begin
      @(posedge word_clock);
      waited += 1;
    end
    read_reg(CODES, codes);
    read_reg(STATUS, status);
    $display("step calibrate n_pu=%0d n_pd=%0d cal_done=%0d timeout=%0d word_clocks=%0d",
             codes[7:0], codes[15:8], status[0], status[1], waited);
    if (status[1:0] != 2'b01) fail("calibration flagged or never finished");
    if (codes[7:0] > expect_pu + 1 || codes[7:0] + 1 < expect_pu) fail("n_pu misses the flip mean");
    if (codes[15:8] > expect_pd + 1 || codes[15:8] + 1 < expect_pd) fail("n_pd misses the flip mean");
    wait_words(4);
    $display("enables n_pu=%0d n_pd=%0d w_pre=%0d w_post=%0d en_pu_b=%h en_pd=%h",
             codes[7:0], codes[15:8], w_pre, w_post, en_pu_b, en_pd);
    check_data("prbs7", 64);

    // Idle with every code kept
    read_reg(TAPS, taps);
    enables_before = {en_pu_b, en_pd};
    write_reg(CONTROL, RUN | IDLE);
    wait_words(8);
    if (en_pu_b !== 17'h1ffff || en_pd !== 17'h0 || pre_en !== 17'h0 || en_load !== 1'b0 || clk_en !== 1'b0
        || vref_en !== 1'b0 || cal_en !== 1'b0 || {rcode_pua, rcode_pub, rcode_pd} !== 24'h0)
      fail("idle left an enable, a clock or vref on");
    core_edges = 0;
    wait_words(64);
    $display("step idle core_edges=%0d en_pu_b=%h en_pd=%h clk_en=%0d vref_en=%0d", core_edges, en_pu_b, en_pd,
             clk_en, vref_en);
    if (core_edges != 0) fail("core clock runs in idle");

    // Wake
    wake_up(256, wake_clocks);
    $display("step wake word_clocks=%0d", wake_clocks);
    $display("figure wake_word_clocks=%0d", wake_clocks < 0 ? 9999 : wake_clocks);
    if (wake_clocks < 0) fail("wake never reached clean data");
    read_reg(CODES, codes_after);
    read_reg(TAPS, taps_after);
    difference = {codes ^ codes_after, taps ^ taps_after, enables_before ^ {en_pu_b, en_pd}};
    lost = $countones(difference);
    $display("step codes before=%h after=%h taps before=%h after=%h enables before=%h after=%h", codes, codes_after,
             taps, taps_after, enables_before, {en_pu_b, en_pd});
    $display("figure codes_lost=%0d", lost);
    check_data("after_wake", 64);

    // Recalibrate on the drifted replicas, with data running through every code step
    wait_quiet(LIMIT, waited);
    replica.load(second_table);
    write_reg(ERRORS, 16'd0);
    window = "recalibrate";
    write_reg(CONTROL, RUN | RECALIBRATE);
    wait_recalibration(LIMIT, waited);
    wait_words(4);
    window = "";
    read_reg(ERRORS, errors);
    read_reg(CODES, codes_after);
    read_reg(TAPS, taps_after);
    read_reg(STATUS, status);
    $display("step recalibrate n_pu=%0d n_pd=%0d timeout=%0d taps=%h errors=%0d locked=%0d word_clocks=%0d",
             codes_after[7:0], codes_after[15:8], status[1], taps_after, errors, rx_lock, waited);
    if (status[1] !== 1'b0) fail("recalibration flagged");
    if (codes_after[7:0] > expect2_pu + 1 || codes_after[7:0] + 1 < expect2_pu) fail("recalibrated n_pu misses");
    if (codes_after[15:8] > expect2_pd + 1 || codes_after[15:8] + 1 < expect2_pd) fail("recalibrated n_pd misses");
    if (taps_after != taps) fail("recalibration changed the FFE registers");
    if (errors != 0 || rx_lock !== 1'b1) fail("data had errors or lost lock while the codes stepped");
    $display("enables n_pu=%0d n_pd=%0d w_pre=%0d w_post=%0d en_pu_b=%h en_pd=%h",
             codes_after[7:0], codes_after[15:8], w_pre, w_post, en_pu_b, en_pd);
    check_data("after_recalibrate", 64);

    // Write the taps while PRBS7 runs, by one and across the main carry at the codes held
    read_reg(CODES, codes_after);
    carry_post = -1;
    for (int post = w_post + 1; post < 128 && carry_post < 0; post++)
      if (main_quarters(codes_after[7:0], w_pre, post) < 64 && main_quarters(codes_after[7:0], w_pre, post - 1) >= 64)
        carry_post = post;
    if (carry_post < 0) fail("no w_post moves the main bank across its carry at the codes held");
    write_reg(ERRORS, 16'd0);
    window = "taps";
    write_post(w_pre, w_post + 1);
    write_post(w_pre, w_post);
    if (carry_post > 0) begin
      write_post(w_pre, carry_post - 1);
      write_post(w_pre, carry_post);
      write_post(w_pre, carry_post - 1);
      write_post(w_pre, w_post);
    end
    window = "";
    read_reg(ERRORS, errors);
    read_reg(TAPS, taps_after);
    $display("step taps n_pu=%0d carry_w_post=%0d errors=%0d locked=%0d taps=%h", codes_after[7:0], carry_post, errors,
             rx_lock, taps_after);
    if (errors != 0 || rx_lock !== 1'b1) fail("data had errors or lost lock while the taps were written");
    if (taps_after != taps) fail("the taps did not return to their first setting");

    // Payload through the lane
    write_reg(CONTROL, RUN | PAYLOAD);
    wait_words(48);
    matched = 0;
    first = -1;
    for (int k = 0; k < sent_count && first < 0; k++) if (sent[k] == rx_word && sent[k] != 0) first = k;
    if (first >= 0) begin
      for (int k = 0; k < 16; k++) begin
        if (rx_word === sent[first + k]) matched += 1;
        @(posedge word_clock);
      end
    end
    $display("step payload sent=%0d matched=%0d of 16", sent_count, matched);
    if (matched != 16) fail("payload words did not arrive in order");

    // PRBS31
    write_reg(CONTROL, RUN | PRBS31);
    check_data("prbs31", 64);

    // A reference outside the range on recalibration flags and keeps the running codes
    wait_quiet(LIMIT, waited);
    replica.load(far_table);
    read_reg(CODES, codes);
    enables_before = {en_pu_b, en_pd};
    window = "out_of_range";
    write_reg(CONTROL, RUN | PRBS31 | RECALIBRATE);
    wait_recalibration(LIMIT, waited);
    window = "";
    read_reg(CODES, codes_after);
    read_reg(STATUS, status);
    $display("step recalibrate_out_of_range codes before=%h after=%h timeout=%0d enables %h to %h word_clocks=%0d",
             codes, codes_after, status[1], enables_before, {en_pu_b, en_pd}, waited);
    if (status[1] !== 1'b1) fail("recalibration on a reference outside the range did not flag");
    if (codes_after != codes || {en_pu_b, en_pd} != enables_before) fail("a flagged recalibration changed the codes");

    // A dead driver must not report wake
    write_reg(CONTROL, RUN | IDLE);
    wait_words(16);
    dead = 1'b1;
    wake_up(256, dead_clocks);
    $display("step dead_driver wake_word_clocks=%0d locked=%0d", dead_clocks, rx_lock);
    if (dead_clocks >= 0 || rx_lock === 1'b1) fail("wake reported on a dead driver");

    // vref only around searches, over the whole scenario
    $display("step vref searches=%0d errors=%0d", searches, vref_errors);
    if (vref_errors != 0) fail("vref_en was on outside a search and its settling");

    $display("figure failures=%0d", failures);
    $finish;
  end

endmodule
