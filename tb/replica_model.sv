// Behavioural replica and comparator

`timescale 1ns / 1ps

module replica_model (
  input  logic [7:0] rcode_pua,
  input  logic [7:0] rcode_pub,
  input  logic [7:0] rcode_pd,
  input  logic       cal_en,
  input  logic       cal_sel,
  input  logic       cal_swap,
  input  logic       cal_clk,
  output logic       cmp_out
);

  real vdd, rzq;
  real x_normal, x_swapped, y_normal, y_swapped;
  real zpua [0:191];
  real zpub [0:191];
  real zpd [0:191];
  integer decisions = 0;
  integer gating_errors = 0;
  integer table_errors = 0;

  function automatic integer quarters(input logic [7:0] bits);
    quarters = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3] + 16 * bits[4] + 32 * bits[5]
             + 64 * bits[6] + 64 * bits[7];
  endfunction

  // Read a table file
  task automatic load(input string path);
    integer file, fields, code, row;
    real a, b, d;

    table_errors = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open table %s", path);
      table_errors = 1;
      return;
    end
    fields = $fscanf(file, " %f %f", vdd, rzq);
    fields += $fscanf(file, " %f %f %f %f", x_normal, x_swapped, y_normal, y_swapped);
    if (fields != 6) table_errors += 1;
    for (row = 0; row < 192; row += 1) begin
      if ($fscanf(file, " %d %f %f %f", code, a, b, d) != 4 || code != row) table_errors += 1;
      else begin
        zpua[row] = a;
        zpub[row] = b;
        zpd[row] = d;
      end
    end
    $fclose(file);
    if (table_errors != 0) $display("ERROR: table %s is garbled (%0d bad lines)", path, table_errors);
  endtask

  initial begin : first_table
    string path;

    cmp_out = 1'b0;
    if ($value$plusargs("table=%s", path)) load(path);
    else begin
      $display("ERROR: no +table= file given");
      table_errors = 1;
    end
  end

  // Check that no replica conducts outside a decision
  always @(cal_en or rcode_pua or rcode_pub or rcode_pd) begin
    if (!cal_en && (rcode_pua != 0 || rcode_pub != 0 || rcode_pd != 0)) gating_errors += 1;
  end

  // Decide on the rising cal_clk and hold like the SR latch
  always @(posedge cal_clk) begin : decide
    real v, threshold;
    logic above;

    decisions += 1;
    if (cal_en !== 1'b1) gating_errors += 1;
    if (cal_sel) begin
      v = vdd * zpd[quarters(rcode_pd)] / (zpub[quarters(rcode_pub)] + zpd[quarters(rcode_pd)]);
      threshold = cal_swap ? y_swapped : y_normal;
    end else begin
      v = vdd * rzq / (rzq + zpua[quarters(rcode_pua)]);
      threshold = cal_swap ? x_swapped : x_normal;
    end
    above = cal_swap ? (v < threshold) : (v > threshold);
    #1 cmp_out = above;
  end

endmodule
