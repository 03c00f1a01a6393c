// Nets of tx_core's ports in its testbenches, all but rx_word

  logic clk312 = 1'b0;
  logic rst_n = 1'b1;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [15:0] payload = '0;
  logic word_clock, payload_ready, rx_lock, rx_error, clk_en, vref_en;
  logic [7:0] d8, rcode_pua, rcode_pub, rcode_pd;
  logic [16:0] en_pu_b, en_pd, pre_en;
  logic en_load;
  logic cal_en, cal_sel, cal_swap, cal_clk, cmp_out;
