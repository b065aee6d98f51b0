// ============================================================================
// vref_sar_reset_tb.sv    unknown outputs after reset, ready late to toggling
// ============================================================================

`timescale 1ns / 1ps

// One controller with its analog model and its own reset and ready drive.
// The latch starts unknown, so an output that reads cmp before the first
// strobe turns unknown too.
module vref_sar_reset_case #(
  parameter string NAME = "",
  parameter int    SCENARIO = 0
) (
  input  logic clk,
  output int   unknowns,
  output logic finished
);

  localparam int READY_EARLY    = 0;
  localparam int READY_LATE     = 1;
  localparam int READY_TOGGLING = 2;
  localparam int RESET_LATE     = 3;

  logic       rst_n;
  logic       ready;
  wire        cmp;
  wire  [5:0] code;
  wire        cal;
  wire        irst;
  wire        strobe;
  wire  [8:0] sel;
  wire        done;

  vref_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .ready  (ready),
    .code   (code),
    .cal    (cal),
    .irst   (irst),
    .strobe (strobe),
    .sel    (sel),
    .done   (done)
  );

  vref_analog #(.CMP_START(1'bx)) analog (
    .code   (code),
    .irst   (irst),
    .strobe (strobe),
    .cmp    (cmp)
  );

  // ---------------------------------------------------------------------------
  // unknown outputs, counted once per output from the first reset on
  // ---------------------------------------------------------------------------
  logic       armed     = 1'b0;
  logic [5:0] flagged   = '0;
  logic       done_seen = 1'b0;

  initial unknowns = 0;
  initial finished = 1'b0;

  function automatic string output_name(input int k);
    case (k)
      5:       return "code";
      4:       return "cal";
      3:       return "irst";
      2:       return "strobe";
      1:       return "sel";
      default: return "done";
    endcase
  endfunction

  task automatic check(input string where);
    logic [5:0] now;
    now = {$isunknown(code), $isunknown(cal), $isunknown(irst),
           $isunknown(strobe), $isunknown(sel), $isunknown(done)};
    for (int k = 0; k < 6; k++)
      if (armed && now[k] && !flagged[k]) begin
        flagged[k] = 1'b1;
        unknowns++;
        $display("  %s: %s unknown %s at %0d ns", NAME, output_name(k), where, $time);
      end
  endtask

  always @(negedge rst_n)
    if (!armed) begin
      armed = 1'b1;
      #1 check("just after reset");
    end

  always @(posedge clk or negedge clk) begin
    #1 check("after a clock edge");
    if (done === 1'b1)
      done_seen = 1'b1;
  end

  always @(code or cal or irst or strobe or sel or done)
    #0 check("on a change");

  // ---------------------------------------------------------------------------
  // reset and ready drive
  // ---------------------------------------------------------------------------
  // rst_n starts unknown and falls at 1 ns, so the reset edge is seen at
  // power-up. RESET_LATE holds it high for 3.7 us first, with the registers
  // unknown until it falls.
  int unsigned seed = 32'd20231;
  int          gap_ns;

  initial begin
    analog.offset_mv = 2.3;
    ready = SCENARIO == READY_EARLY;

    if (SCENARIO == RESET_LATE) begin
      #1 rst_n = 1'b1;
      ready = 1'b1;
      #3700 rst_n = 1'b0;
    end else begin
      #1 rst_n = 1'b0;
    end
    #2300 rst_n = 1'b1;

    case (SCENARIO)
      READY_LATE: begin
        #300000 ready = 1'b1;
      end
      READY_TOGGLING: begin
        // levels from 0.1 to 20 us, fixed seed, then high for good
        for (int k = 0; k < 40; k++) begin
          seed   = seed * 32'd1103515245 + 32'd12345;
          gap_ns = 100 + (seed >> 8) % 20000;
          #(gap_ns) ready = ~ready;
        end
        ready = 1'b1;
      end
      default: begin
      end
    endcase

    // through calibration and well into run
    #200000;
    finished = done_seen && done === 1'b1;
  end

endmodule


module vref_sar_reset_tb;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  int   unknowns [0:3];
  logic finished [0:3];

  vref_sar_reset_case #(.NAME("ready early"),    .SCENARIO(0)) early    (.clk(clk), .unknowns(unknowns[0]), .finished(finished[0]));
  vref_sar_reset_case #(.NAME("ready late"),     .SCENARIO(1)) late     (.clk(clk), .unknowns(unknowns[1]), .finished(finished[1]));
  vref_sar_reset_case #(.NAME("ready toggling"), .SCENARIO(2)) toggling (.clk(clk), .unknowns(unknowns[2]), .finished(finished[2]));
  vref_sar_reset_case #(.NAME("late reset"),     .SCENARIO(3)) reset    (.clk(clk), .unknowns(unknowns[3]), .finished(finished[3]));

  initial begin
    int total;
    int incomplete;

    #1200000;
    total      = 0;
    incomplete = 0;
    for (int k = 0; k < 4; k++) begin
      total += unknowns[k];
      if (!finished[k])
        incomplete++;
    end
    $display("scenarios: 4");
    $display("scenarios that did not reach done: %0d", incomplete);
    $display("x_outputs = %0d", total);
    $finish;
  end

endmodule
