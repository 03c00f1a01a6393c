// Register map and bus tasks of the tx_core testbenches

  // control bits
  localparam logic [15:0] RUN = 16'h0001;
  localparam logic [15:0] IDLE = 16'h0002;
  localparam logic [15:0] RECALIBRATE = 16'h0004;
  localparam logic [15:0] PRBS31 = 16'h0008;
  localparam logic [15:0] PAYLOAD = 16'h0010;

  // addresses
  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] TAPS = 4'd1;
  localparam logic [3:0] STATUS = 4'd2;
  localparam logic [3:0] ERRORS = 4'd3;
  localparam logic [3:0] CODES = 4'd4;

  // bus tasks
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(posedge word_clock);
    reg_addr <= address;
    reg_wdata <= data;
    reg_write <= 1'b1;
    @(posedge word_clock);
    reg_write <= 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(posedge word_clock);
    reg_addr <= address;
    @(posedge word_clock);
    #1 data = reg_rdata;
  endtask
