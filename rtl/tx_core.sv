// Transmitter lane logic

module tx_core #(
  parameter logic [7:0] RESET_CODE = 8'd96,
  parameter int unsigned TRACK_WORDS = 156250
) (
  input  logic        clk312,
  input  logic        rst_n,
  output logic        word_clock,

  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic [15:0] payload,
  output logic        payload_ready,
  input  logic [15:0] rx_word,
  output logic        rx_lock,
  output logic        rx_error,

  output logic [7:0]  d8,
  output logic        clk_en,
  output logic [16:0] en_pu_b,
  output logic [16:0] en_pd,
  output logic [16:0] pre_en,
  output logic        en_load,

  output logic [7:0]  rcode_pua,
  output logic [7:0]  rcode_pub,
  output logic [7:0]  rcode_pd,
  output logic        cal_en,
  output logic        cal_sel,
  output logic        cal_swap,
  output logic        cal_clk,
  output logic        vref_en,
  input  logic        cmp_out
);

  // Clocks
  logic free_word, core_clock, gearbox_clock, idle_request, awake, awake_gearbox, sleep_ack;

  clock_divider u_divider (.clk312, .rst_n, .clk_word(free_word));

  // The core clock stops only once the stepper has let go of every pre-driver and en_load.
  logic driver_released;

  wake u_wake (.clk_word(free_word), .rst_n, .reg_write, .reg_addr, .reg_wdata,
              .sleep_ack(sleep_ack && driver_released), .idle_request, .awake, .awake_gearbox);

  clock_gate u_core_gate (.clk(free_word), .enable(awake), .gated(core_clock));

  clock_gate u_gearbox_gate (.clk(clk312), .enable(awake_gearbox), .gated(gearbox_clock));

  assign word_clock = free_word;

  // Registers
  // The register block stops in idle, so a write then reaches only the idle bit in the wake circuit.
  logic run, recal_request, recal_ack, prbs31, payload_mode, error_clear;
  logic [6:0] w_pre, w_post;
  logic cal_done, timeout, running, locked, stepping;
  logic [15:0] error_count;
  logic [7:0] drive_pu, drive_pd;

  regs u_regs (.clk(core_clock), .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .idle_request,
               .recal_ack, .cal_done, .timeout, .locked, .running, .stepping, .error_count, .n_pu(drive_pu),
               .n_pd(drive_pd), .run, .recal_request, .prbs31, .payload_mode, .w_pre, .w_post, .error_clear);

  // Sequencer, calibration and tracking
  logic cal_start, cal_abort, cal_busy, cal_finished, cal_timeout, driver_on, gen_restart;
  logic [7:0] cal_pu, cal_pd, start_pu, start_pd, target_pu, target_pd;

  bringup #(.RESET_CODE(RESET_CODE), .TRACK_WORDS(TRACK_WORDS)) u_bringup (
    .clk(core_clock), .rst_n, .run, .idle_request, .recal_request, .cal_finished, .cal_timeout, .cal_pu, .cal_pd,
    .cal_start, .cal_abort, .start_pu, .start_pd, .recal_ack, .driver_on, .clk_en, .vref_en, .gen_restart,
    .sleep_ack, .running, .cal_done, .timeout, .target_pu, .target_pd);

  zcal #(.RESET_CODE(RESET_CODE)) u_zcal (
    .clk(core_clock), .rst_n, .start(cal_start), .abort(cal_abort), .start_pu, .start_pd, .cmp_out,
    .busy(cal_busy), .done(cal_finished), .timeout(cal_timeout), .code_pu(cal_pu), .code_pd(cal_pd), .rcode_pua,
    .rcode_pub, .rcode_pd, .cal_en, .cal_sel, .cal_swap, .cal_clk);

  // Driver codes and enables
  code_stepper #(.RESET_CODE(RESET_CODE)) u_stepper (
    .clk(core_clock), .rst_n, .driver_on, .target_pu, .target_pd, .w_pre, .w_post, .code_pu(drive_pu),
    .code_pd(drive_pd), .stepping, .en_pu_b, .en_pd, .pre_en, .en_load, .released(driver_released));

  // Data words
  logic [15:0] prbs_word;
  logic [15:0] word;

  prbs_gen u_prbs_gen (.clk(core_clock), .rst_n, .restart(gen_restart), .prbs31, .word(prbs_word));

  assign payload_ready = running && payload_mode;

  // A restart empties the word too, or the generator's last word before idle leaves first after wake.
  always_ff @(posedge core_clock or negedge rst_n) begin
    if (!rst_n) word <= '0;
    else if (!running || gen_restart) word <= '0;
    else word <= payload_mode ? payload : prbs_word;
  end

  gearbox u_gearbox (.clk312(gearbox_clock), .rst_n, .word, .d8);

  // Checker on the received words
  prbs_chk u_prbs_chk (.clk(core_clock), .rst_n, .enable(running && !payload_mode), .prbs31, .clear(error_clear),
                       .rx_word, .locked, .word_error(rx_error), .error_count);

  assign rx_lock = locked;

endmodule
