// ============================================================================
// vref_sar.sv    calibration sequencer, SAR and DEM pointer
// ============================================================================

`timescale 1ns / 1ps

module vref_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       ready,
  output logic [5:0] code,
  output logic       cal,
  output logic       irst,
  output logic       strobe,
  output logic [8:0] sel,
  output logic       done
);

  typedef enum logic [2:0] {
    WAIT,
    SETTLE,
    BITS,
    RELEASE,
    RUN
  } phase_t;

  localparam logic [5:0] CODE_START = 6'b100000;
  localparam logic [8:0] SEL_START  = 9'b000000001;

  phase_t     phase;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic       ready_meta;
  logic       ready_sync;

  // ready synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // sequence
  // Every output is assigned here from the next state, so each one is a flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= WAIT;
      count     <= 4'd0;
      bit_index <= 3'd5;
      code      <= CODE_START;
      cal       <= 1'b1;
      irst      <= 1'b1;
      strobe    <= 1'b0;
      sel       <= SEL_START;
      done      <= 1'b0;
    end else if (!ready_sync) begin
      phase     <= WAIT;
      count     <= 4'd0;
      bit_index <= 3'd5;
      code      <= CODE_START;
      cal       <= 1'b1;
      irst      <= 1'b1;
      strobe    <= 1'b0;
      sel       <= SEL_START;
      done      <= 1'b0;
    end else begin
      case (phase)
        WAIT: begin
          phase <= SETTLE;
          count <= 4'd0;
        end

        // calibration bias settles, trial of bit 5 follows
        SETTLE: begin
          count <= count + 4'd1;
          if (count == 4'd15) begin
            phase     <= BITS;
            bit_index <= 3'd5;
            code      <= CODE_START;
            irst      <= 1'b1;
          end
        end

        // one bit per 16 cycles
        BITS: begin
          count <= count + 4'd1;
          if (count == 4'd0)
            irst <= 1'b0;
          if (count == 4'd14)
            strobe <= 1'b1;
          if (count == 4'd15) begin
            strobe          <= 1'b0;
            irst            <= 1'b1;
            code[bit_index] <= ~cmp;
            if (bit_index == 3'd0) begin
              phase <= RELEASE;
              cal   <= 1'b0;
            end else begin
              bit_index              <= bit_index - 3'd1;
              code[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        // amplifier reset held for one cycle after the loop closes
        RELEASE: begin
          count <= count + 4'd1;
          if (count == 4'd0) begin
            irst <= 1'b0;
            done <= 1'b1;
          end else begin
            phase <= RUN;
          end
        end

        // The pointer shifts in a zero and reloads unit 0 after unit 8, so
        // a state with two units or none in the Q1 role (an upset) is
        // cleared within one period.
        RUN: begin
          if (sel[8] || sel == 9'd0)
            sel <= SEL_START;
          else
            sel <= {sel[7:0], 1'b0};
        end

        default: begin
          phase <= WAIT;
        end
      endcase
    end
  end

endmodule
