// Idle entered during tx_core's tracking searches

`timescale 1ns / 1ps

module idle_search_tb;

  `include "tx_core_ports.svh"
  logic [15:0] rx_word;

  `include "register_bus.svh"

  localparam int LIMIT = 4000;

  // Idle outlasts the search's watchdog of 1024 word clocks.
  localparam int IDLE_WORDS = 1100;

  always #1.6 clk312 = ~clk312;

  tx_core dut (.*);

  replica_model replica (.*);

  lane_model lane (.clk312, .word_clock, .d8, .clk_en, .en_pu_b, .en_pd, .dead(1'b0), .rx_word);

  `include "track_checks.svh"

  // Word clocks of each node in one search
  integer pu_clocks = 0;
  integer pd_clocks = 0;

  always @(negedge word_clock) begin
    if (dut.u_zcal.busy === 1'b1 && dut.u_zcal.node === 1'b0) pu_clocks += 1;
    if (dut.u_zcal.busy === 1'b1 && dut.u_zcal.node === 1'b1) pd_clocks += 1;
  end

  // Start a commanded search and wait until it reaches a node
  task automatic start_search(input logic node, output integer clocks);
    write_reg(CONTROL, RUN | RECALIBRATE);
    clocks = 0;
    while ((dut.u_zcal.busy !== 1'b1 || dut.u_zcal.node !== node) && clocks < LIMIT) begin
      @(posedge word_clock);
      clocks += 1;
    end
  endtask

  initial begin : cases
    string first_table, second_table;
    integer waited, wake_clocks, pu_length, pd_length, point, phase_clocks;
    logic [15:0] codes, status, woken, woken_status, next, next_status;
    logic [7:0] code;
    logic [10:0] watchdog;
    logic busy_at_idle, node_at_idle, quiet;

    if (!$value$plusargs("table=%s", first_table) || !$value$plusargs("table2=%s", second_table))
      $fatal(1, "no +table= or +table2= file given");

    // Reset, calibrate on the first table and lock
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk312);
    rst_n <= 1'b1;
    repeat (2) @(posedge word_clock);
    if (replica.table_errors != 0) $fatal(1, "replica table not read");
    write_reg(CONTROL, RUN);
    waited = 0;
    while (dut.running !== 1'b1 && waited < LIMIT) begin
      @(posedge word_clock);
      waited += 1;
    end
    wait_quiet(LIMIT, waited);

    // Time one whole search from the first table's codes on the second
    replica.load(second_table);
    pu_clocks = 0;
    pd_clocks = 0;
    write_reg(CONTROL, RUN | RECALIBRATE);
    wait_recalibration(LIMIT, waited);
    pu_length = pu_clocks;
    pd_length = pd_clocks;
    read_reg(CODES, next);
    $display("reference pu_word_clocks=%0d pd_word_clocks=%0d n_pu=%0d n_pd=%0d", pu_length, pd_length, next[7:0],
             next[15:8]);
    replica.load(first_table);
    write_reg(CONTROL, RUN | RECALIBRATE);
    wait_recalibration(LIMIT, waited);

    // Enter idle at the start, the middle and the end of each node's search
    for (int index = 0; index < 6; index++) begin
      phase_clocks = index < 3 ? pu_length : pd_length;
      point = (index % 3 == 0) ? 1 : (index % 3 == 1) ? phase_clocks / 2 : phase_clocks - 4;
      read_reg(CODES, codes);
      replica.load(second_table);
      start_search(index >= 3, waited);
      repeat (point) @(posedge word_clock);

      // The idle bit reaches the core two word clocks after the write starts
      write_reg(CONTROL, RUN | IDLE);
      #1 busy_at_idle = dut.u_zcal.busy;
      node_at_idle = dut.u_zcal.node;
      code = dut.u_zcal.code;
      watchdog = dut.u_zcal.watchdog;
      repeat (8) @(posedge word_clock);
      quiet = dut.u_zcal.busy === 1'b0 && cal_en === 1'b0 && vref_en === 1'b0 && clk_en === 1'b0
              && en_pu_b === 17'h1ffff && en_pd === 17'h0 && pre_en === 17'h0 && en_load === 1'b0
              && {rcode_pua, rcode_pub, rcode_pd} === 24'h0;
      repeat (IDLE_WORDS) @(posedge word_clock);

      // Wake, then let the fresh search finish
      wake_up(256, wake_clocks);
      read_reg(CODES, woken);
      read_reg(STATUS, woken_status);
      wait_quiet(LIMIT, waited);
      read_reg(CODES, next);
      read_reg(STATUS, next_status);
      $display("idle_case %0d node=%s point=%0d busy=%0d code=%0d watchdog=%0d quiet=%0d wake_word_clocks=%0d before=%0d/%0d after_wake=%0d/%0d timeout=%0d next=%0d/%0d next_timeout=%0d",
               index, node_at_idle ? "pd" : "pu", point, busy_at_idle, code, watchdog, quiet, wake_clocks,
               codes[7:0], codes[15:8], woken[7:0], woken[15:8], woken_status[1], next[7:0], next[15:8],
               next_status[1]);

      // Return to the first table's codes
      replica.load(first_table);
      write_reg(CONTROL, RUN | RECALIBRATE);
      wait_recalibration(LIMIT, waited);
    end
    $display("idle_search vref_errors=%0d", vref_errors);
    $finish;
  end

endmodule
