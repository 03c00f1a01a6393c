// Bring-up sequencer

module bringup #(
  parameter logic [7:0] RESET_CODE = 8'd96,
  parameter int unsigned VREF_WORDS = 16,
  parameter int unsigned CAL_WORDS = 2600,
  parameter int unsigned SWAP_WORDS = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       idle_request,
  input  logic       recal_request,
  input  logic       cal_finished,
  input  logic       cal_timeout,
  input  logic [7:0] cal_pu,
  input  logic [7:0] cal_pd,
  output logic       cal_start,
  output logic       recal_ack,
  output logic       driver_on,
  output logic       clk_en,
  output logic       vref_en,
  output logic       gen_restart,
  output logic       sleep_ack,
  output logic       running,
  output logic       cal_done,
  output logic       timeout,
  output logic [7:0] drive_pu,
  output logic [7:0] drive_pd
);

  typedef enum logic [2:0] {STOPPED, SETTLE, CALIBRATE, RUN, RECALIBRATE, SWAP, SLEEP} state_t;

  state_t state;
  logic [11:0] timer;
  logic calibrated;

  assign calibrated = cal_done || timeout;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STOPPED;
      timer <= '0;
      cal_start <= 1'b0;
      recal_ack <= 1'b0;
      driver_on <= 1'b0;
      clk_en <= 1'b0;
      vref_en <= 1'b0;
      gen_restart <= 1'b0;
      sleep_ack <= 1'b0;
      running <= 1'b0;
      cal_done <= 1'b0;
      timeout <= 1'b0;
      drive_pu <= RESET_CODE;
      drive_pd <= RESET_CODE;
    end else begin
      cal_start <= 1'b0;
      recal_ack <= 1'b0;
      gen_restart <= 1'b0;
      timer <= timer + 12'd1;

      case (state)
        STOPPED: begin
          driver_on <= 1'b0;
          clk_en <= 1'b0;
          running <= 1'b0;
          vref_en <= 1'b0;
          if (idle_request) begin
            sleep_ack <= 1'b1;
            state <= SLEEP;
          end else if (run) begin
            vref_en <= 1'b1;
            timer <= '0;
            state <= SETTLE;
          end
        end

        // Let vref settle on its bypass capacitor before the first decision
        SETTLE: begin
          if (timer == 12'(VREF_WORDS - 1)) begin
            cal_start <= 1'b1;
            timer <= '0;
            state <= CALIBRATE;
          end
        end

        // Take the codes, or keep the reset codes when the search timed out
        CALIBRATE: begin
          if (cal_finished || timer == 12'(CAL_WORDS - 1)) begin
            if (cal_finished && !cal_timeout) begin
              drive_pu <= cal_pu;
              drive_pd <= cal_pd;
              cal_done <= 1'b1;
              timeout <= 1'b0;
            end else begin
              timeout <= 1'b1;
            end
            driver_on <= 1'b1;
            clk_en <= 1'b1;
            running <= 1'b1;
            gen_restart <= 1'b1;
            state <= RUN;
          end
        end

        RUN: begin
          if (idle_request) begin
            driver_on <= 1'b0;
            clk_en <= 1'b0;
            vref_en <= 1'b0;
            running <= 1'b0;
            sleep_ack <= 1'b1;
            state <= SLEEP;
          end else if (!run) begin
            state <= STOPPED;
          end else if (recal_request) begin
            recal_ack <= 1'b1;
            cal_start <= 1'b1;
            timer <= '0;
            state <= RECALIBRATE;
          end
        end

        // Search on the replicas while data runs on the old codes
        RECALIBRATE: begin
          if (cal_finished || timer == 12'(CAL_WORDS - 1)) begin
            timer <= '0;
            if (cal_finished && !cal_timeout) begin
              driver_on <= 1'b0;
              drive_pu <= cal_pu;
              drive_pd <= cal_pd;
              cal_done <= 1'b1;
              timeout <= 1'b0;
              state <= SWAP;
            end else begin
              timeout <= 1'b1;
              state <= RUN;
            end
          end
        end

        // Hold the driver off while its enables take the new codes
        SWAP: begin
          if (timer == 12'(SWAP_WORDS - 1)) begin
            driver_on <= 1'b1;
            state <= RUN;
          end
        end

        // Wait with every enable off until the wake circuit clears the request
        SLEEP: begin
          if (!idle_request) begin
            sleep_ack <= 1'b0;
            if (run && calibrated) begin
              driver_on <= 1'b1;
              clk_en <= 1'b1;
              vref_en <= 1'b1;
              running <= 1'b1;
              gen_restart <= 1'b1;
              state <= RUN;
            end else begin
              state <= STOPPED;
            end
          end
        end

        default: state <= STOPPED;
      endcase
    end
  end

endmodule
