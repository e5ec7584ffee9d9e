// Bias trim controller for elmpa47.
// A pulse on trim_start turns the PA on with TRIM high, loads the mid-scale code 10000 and
// waits 16 clocks for the bias to settle. It then decides one code bit every 8 clocks, MSB
// first: the comparator is strobed late in each slot and the trial bit is kept while cmp is
// high (replica below IREF). After the last bit TRIM drops, done is set and en follows pa_on
// again, while code_load can overwrite the stored code whenever no search is running.

`timescale 1ns / 1ps

module elmpa47_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       pa_on,
    input  logic       cmp,
    input  logic       code_load,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       en,
    output logic       trim,
    output logic       cmp_clk,
    output logic       done
);

  localparam int SettleCycles = 16;
  localparam logic [2:0] StrobeRise = 3'd4;
  localparam logic [2:0] StrobeFall = 3'd6;
  localparam logic [2:0] Decide = 3'd7;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Convert
  } state_t;

  state_t     state;
  logic [3:0] settle_count;
  logic [2:0] phase;  // wraps every 8 clocks, one bit slot
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Idle;
      settle_count <= '0;
      phase        <= '0;
      bit_index    <= '0;
      code         <= 5'b10000;
      en           <= 1'b0;
      trim         <= 1'b0;
      cmp_clk      <= 1'b0;
      done         <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          en      <= pa_on;
          cmp_clk <= 1'b0;
          if (trim_start) begin
            state        <= Settle;
            settle_count <= 4'(SettleCycles - 1);
            code         <= 5'b10000;
            en           <= 1'b1;
            trim         <= 1'b1;
            done         <= 1'b0;
          end else if (code_load) begin
            code <= code_in;
          end
        end

        Settle: begin
          settle_count <= settle_count - 4'd1;
          if (settle_count == '0) begin
            state     <= Convert;
            phase     <= '0;
            bit_index <= 3'd4;
          end
        end

        Convert: begin
          phase <= phase + 3'd1;

          // strobe high through phases 5 and 6, cmp sampled at the end of phase 7
          if (phase == StrobeRise) cmp_clk <= 1'b1;
          if (phase == StrobeFall) cmp_clk <= 1'b0;

          if (phase == Decide) begin
            code[bit_index] <= cmp;
            if (bit_index == '0) begin
              state <= Idle;
              trim  <= 1'b0;
              en    <= pa_on;
              done  <= 1'b1;
            end else begin
              code[bit_index-3'd1] <= 1'b1;
              bit_index            <= bit_index - 3'd1;
            end
          end
        end

        default: state <= Idle;
      endcase
    end
  end

endmodule
