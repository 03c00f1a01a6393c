// Codes through idle and the wake sequence of tx_core

`timescale 1ns / 1ps

module wake_tb;

  `include "tx_core_ports.svh"
  logic [15:0] rx_word = '0;

  `include "register_bus.svh"

  localparam int LIMIT = 6000;
  localparam int IDLE_WORDS = 32;

  always #1.6 clk312 = ~clk312;

  tx_core dut (.*);

  // The codes come from tx_core's own search on the replica model, fed with the lane's replica table.
  replica_model replica (.*);

  initial begin : scenario
    integer w_pre, w_post, count, waited, idle_words, d8_changes;
    logic [15:0] codes, taps, status, codes_after, taps_after;
    logic [16:0] pu_before, pd_before, pu_and, pd_or, pre_or;
    logic clk_en_or, load_or;
    logic [7:0] idle_d8, low_byte;
    logic held;

    if (!$value$plusargs("w_pre=%d", w_pre) || !$value$plusargs("w_post=%d", w_post)
        || !$value$plusargs("count=%d", count))
      $fatal(1, "no +w_pre=, +w_post= or +count= given");

    // Reset
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk312);
    rst_n <= 1'b1;
    repeat (2) @(posedge word_clock);
    if (replica.table_errors != 0) $fatal(1, "replica table not read");

    // Load the taps and calibrate
    write_reg(TAPS, {1'b0, 7'(w_post), 1'b0, 7'(w_pre)});
    write_reg(CONTROL, RUN);
    waited = 0;
    while (dut.running !== 1'b1 && waited < LIMIT) begin
      @(posedge word_clock);
      waited += 1;
    end
    if (dut.running !== 1'b1) $fatal(1, "tx_core never started running");
    read_reg(CODES, codes);
    read_reg(TAPS, taps);
    read_reg(STATUS, status);
    repeat (4) @(posedge word_clock);
    #0.4 pu_before = en_pu_b;
    pd_before = en_pd;
    $display("before n_pu=%0d n_pd=%0d w_pre=%0d w_post=%0d cal_done=%0d timeout=%0d en_pu_b=%h en_pd=%h",
             codes[7:0], codes[15:8], taps[6:0], taps[14:8], status[0], status[1], pu_before, pd_before);

    // Enter idle and watch every 312.5 MHz cycle of it
    write_reg(CONTROL, RUN | IDLE);
    repeat (8) @(posedge word_clock);
    pu_and = '1;
    pd_or = '0;
    pre_or = '0;
    load_or = 1'b0;
    clk_en_or = 1'b0;
    d8_changes = 0;
    #0.4 idle_d8 = d8;
    idle_words = 0;
    repeat (2 * IDLE_WORDS) begin
      @(posedge clk312);
      #0.4 pu_and &= en_pu_b;
      pd_or |= en_pd;
      pre_or |= pre_en;
      load_or |= en_load;
      clk_en_or |= clk_en;
      if (d8 !== idle_d8) d8_changes += 1;
      if (word_clock) idle_words += 1;
    end
    $display("idle word_clocks=%0d en_pu_b_and=%h en_pd_or=%h pre_en_or=%h en_load_or=%0d clk_en_or=%0d d8=%0d d8_changes=%0d",
             idle_words, pu_and, pd_or, pre_or, load_or, clk_en_or, idle_d8, d8_changes);

    // Wake, and print each word clock from the one that takes the command
    @(posedge word_clock);
    reg_addr <= CONTROL;
    reg_wdata <= RUN;
    reg_write <= 1'b1;
    for (int clock = 0; clock < count; clock++) begin
      @(posedge word_clock);
      if (clock == 0) reg_write <= 1'b0;
      #0.4 low_byte = d8;
      @(posedge clk312);
      #0.4 $display("clock %0d clk_en=%b en_pu_b=%h en_pd=%h pre_en=%h en_load=%b d8=%0d %0d", clock, clk_en, en_pu_b,
                    en_pd, pre_en, en_load, low_byte, d8);
    end

    // Read the codes back
    read_reg(CODES, codes_after);
    read_reg(TAPS, taps_after);
    held = codes_after === codes && taps_after === taps && en_pu_b === pu_before && en_pd === pd_before;
    $display("after n_pu=%0d n_pd=%0d w_pre=%0d w_post=%0d en_pu_b=%h en_pd=%h", codes_after[7:0], codes_after[15:8],
             taps_after[6:0], taps_after[14:8], en_pu_b, en_pd);
    $display("held codes=%0d", held);
    $finish;
  end

endmodule
