// ------------------------------------------------------------------------------
// sequencer.sv       Start-up order of enable, preset and loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
  parameter int START_CYCLES = 1
) (
  input  logic clk,
  input  logic rst_n,
  output logic osc_en,
  output logic load,
  output logic run
);

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    START = 2'd1,
    RUN   = 2'd2
  } state_t;

  state_t     state;
  logic [3:0] wait_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= 4'd0;
    end else begin
      case (state)
        IDLE: begin
          state      <= START;
          wait_count <= 4'd0;
        end
        START: begin
          if (wait_count >= START_CYCLES - 1)
            state <= RUN;
          wait_count <= wait_count + 4'd1;
        end
        default: state <= RUN;
      endcase
    end
  end

  assign osc_en = (state != IDLE);
  assign load   = (state == START) && (wait_count == 4'd0);
  assign run    = (state == RUN);

endmodule
