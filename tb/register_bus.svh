// Register bus tasks of the tx_core testbenches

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
