// Front-end pins of a tracking search

`timescale 1ns / 1ps

module track_pins_tb;

  `include "tx_core_ports.svh"
  logic [15:0] rx_word;

  `include "register_bus.svh"

  // A search every 400 word clocks instead of every millisecond keeps the run short. The search
  // itself runs as it does at the full interval.
  localparam int TRACK = 400;
  localparam int LIMIT = 6000;

  always #1.6 clk312 = ~clk312;

  tx_core #(.TRACK_WORDS(TRACK)) dut (.*);

  replica_model replica (.*);

  lane_model lane (.clk312, .word_clock, .d8, .clk_en, .en_pu_b, .en_pd, .dead(1'b0), .rx_word);

  `include "track_checks.svh"

  initial begin : search
    integer w_pre, w_post, waited, clock, errors, unlocked, searched;
    logic [15:0] codes;
    logic was_on;

    if (!$value$plusargs("w_pre=%d", w_pre) || !$value$plusargs("w_post=%d", w_post))
      $fatal(1, "no +w_pre= or +w_post= given");

    // Reset, calibrate and lock on the modelled lane's data
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk312);
    rst_n <= 1'b1;
    repeat (2) @(posedge word_clock);
    if (replica.table_errors != 0) $fatal(1, "replica table not read");
    write_reg(TAPS, {1'b0, 7'(w_post), 1'b0, 7'(w_pre)});
    write_reg(CONTROL, RUN);
    waited = 0;
    while (rx_lock !== 1'b1 && waited < LIMIT) begin
      @(posedge word_clock);
      waited += 1;
    end
    if (rx_lock !== 1'b1) $fatal(1, "the checker never locked after calibration");
    read_reg(CODES, codes);

    // Wait for vref_en to rise for a tracking search while data runs
    was_on = 1'b1;
    waited = 0;
    forever begin
      @(posedge word_clock);
      #0.4 if (vref_en === 1'b1 && !was_on) break;
      was_on = vref_en === 1'b1;
      waited += 1;
      if (waited >= LIMIT) $fatal(1, "no tracking search started within %0d word clocks", LIMIT);
    end
    $display("track n_pu=%0d n_pd=%0d running=%0d lock=%0d en_pu_b=%h en_pd=%h", dut.drive_pu, dut.drive_pd,
             dut.running, rx_lock, en_pu_b, en_pd);

    // Print every word clock of the search until vref_en falls, that word clock included
    clock = 0;
    errors = 0;
    unlocked = 0;
    searched = 0;
    forever begin
      $display("pins %0d vref_en=%b cal_en=%b cal_sel=%b cal_swap=%b cal_clk=%b rcode_pua=%h rcode_pub=%h rcode_pd=%h",
               clock, vref_en, cal_en, cal_sel, cal_swap, cal_clk, rcode_pua, rcode_pub, rcode_pd);
      if (vref_en !== 1'b1 || clock >= LIMIT) break;
      if (dut.u_zcal.busy === 1'b1) searched += 1;
      if (rx_error === 1'b1) errors += 1;
      if (rx_lock !== 1'b1) unlocked += 1;
      @(posedge word_clock);
      #0.4 clock += 1;
    end
    if (vref_en === 1'b1) $fatal(1, "vref_en still high after %0d word clocks", LIMIT);
    $display("search word_clocks=%0d busy_word_clocks=%0d found_pu=%0d found_pd=%0d timeout=%0d errors=%0d unlocked=%0d gating_errors=%0d vref_errors=%0d",
             clock, searched, dut.cal_pu, dut.cal_pd, dut.cal_timeout, errors, unlocked, replica.gating_errors,
             vref_errors);
    $finish;
  end

endmodule
