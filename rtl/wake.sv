// Idle and wake on the free word clock

module wake (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        sleep_ack,
  output logic        idle_request,
  output logic        awake,
  output logic        awake_gearbox
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam int IDLE_BIT = 1;

  // Hold the idle bit here, because the register block stops in idle
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) idle_request <= 1'b0;
    else if (reg_write && reg_addr == CONTROL) idle_request <= reg_wdata[IDLE_BIT];
  end

  // Stop the core clock once the sequencer has turned everything off
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) awake <= 1'b1;
    else awake <= !(idle_request && sleep_ack);
  end

  // The gearbox stops one word later, so it sends out the zero word the core leaves behind.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) awake_gearbox <= 1'b1;
    else awake_gearbox <= awake;
  end

endmodule
