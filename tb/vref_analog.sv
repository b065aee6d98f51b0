// ============================================================================
// vref_analog.sv    behavioural amplifier, trim DAC and comparator
// ============================================================================

`timescale 1ns / 1ps

module vref_analog #(
  parameter real  STEP_MV   = 0.499,
  parameter real  MID_CODE  = 31.5,
  parameter logic CMP_START = 1'b0
) (
  input  logic [5:0] code,
  input  logic       irst,
  input  logic       strobe,
  output logic       cmp
);

  // integrator and latch
  localparam real RATE_PER_US   = 4.0;
  localparam real RAIL_MV       = 1500.0;
  localparam real RESOLUTION_MV = 1.0;
  localparam real TICK_NS       = 50.0;
  localparam real LATCH_NS      = 20.0;

  real offset_mv = 0.0;
  real ea_out_mv = 0.0;

  function automatic real residue_mv(input logic [5:0] value);
    return offset_mv - (real'(value) - MID_CODE) * STEP_MV;
  endfunction

  // The reset shorts both ends of the Miller capacitor; between resets the
  // output keeps its charge, so a missing irst shows as a wrong bit. Ticks
  // fall between clock edges to keep them out of the controller's races.
  logic ea_known = 1'b1;

  initial begin
    #(TICK_NS / 2.0);
    forever begin
      #(TICK_NS);
      if (irst !== 1'b0) begin
        ea_out_mv = 0.0;
        ea_known  = 1'b1;
      end else if ($isunknown(code)) begin
        ea_known  = 1'b0;
      end else begin
        ea_out_mv = ea_out_mv + residue_mv(code) * RATE_PER_US * TICK_NS * 1.0e-3;
      end
      if (ea_out_mv > RAIL_MV)
        ea_out_mv = RAIL_MV;
      if (ea_out_mv < -RAIL_MV)
        ea_out_mv = -RAIL_MV;
    end
  end

  // latch and SR hold
  // cmp is high when the residue is negative (the trial code is too high).
  // An output inside the latch's resolution is shown as unknown, so a strobe
  // that reads an unintegrated residue reaches the code.
  initial cmp = CMP_START;

  always @(posedge strobe) begin
    #(LATCH_NS);
    if (!ea_known)
      cmp = 1'bx;
    else if (ea_out_mv < -RESOLUTION_MV)
      cmp = 1'b1;
    else if (ea_out_mv > RESOLUTION_MV)
      cmp = 1'b0;
    else
      cmp = 1'bx;
  end

endmodule
