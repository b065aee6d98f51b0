// ============================================================================
// vref_sar_tb.sv    self-checking bench of vref_sar around the model
// ============================================================================

`timescale 1ns / 1ps

module vref_sar_tb;

  // ---------------------------------------------------------------------------
  // sequence and trim law
  // ---------------------------------------------------------------------------
  // Edges count from the first rising edge that samples ready high. Two edges
  // pass the synchroniser, one leaves WAIT, and 16 settle cycles follow.
  localparam int  SETTLE_CYCLES  = 16;
  localparam int  BIT_CYCLES     = 16;
  localparam int  STROBE_COUNT   = 14;
  localparam int  BITS_START     = 2 + SETTLE_CYCLES;
  localparam int  LAST_DECISION  = BITS_START + 6 * BIT_CYCLES;
  localparam int  DONE_EDGE      = LAST_DECISION + 1;
  localparam int  RUN_EDGE       = DONE_EDGE + 1;
  localparam int  UNITS          = 9;

  localparam real STEP_MV        = 0.499;
  localparam real MID_CODE       = 31.5;

  localparam logic [5:0] CODE_START = 6'd32;
  localparam logic [8:0] SEL_START  = 9'b000000001;

  typedef enum int { NONE, READY_LOSS, RESET_LOSS } loss_t;

  typedef struct packed {
    logic [5:0] code;
    logic       cal;
    logic       irst;
    logic       strobe;
    logic [8:0] sel;
    logic       done;
  } outputs_t;

  // ---------------------------------------------------------------------------
  // controller and analog model
  // ---------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic       ready;
  wire        cmp;
  wire  [5:0] code;
  wire        cal;
  wire        irst;
  wire        strobe;
  wire  [8:0] sel;
  wire        done;

  always #500 clk = ~clk;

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

  vref_analog #(
    .STEP_MV  (STEP_MV),
    .MID_CODE (MID_CODE)
  ) analog (
    .code   (code),
    .irst   (irst),
    .strobe (strobe),
    .cmp    (cmp)
  );

  // ---------------------------------------------------------------------------
  // expected behaviour
  // ---------------------------------------------------------------------------
  // Known answer: the search keeps every code whose trim leaves a positive
  // residue, so it ends on the number of such codes above zero.
  function automatic logic [5:0] ideal_code(input real offset_mv);
    int count = 0;
    for (int c = 1; c < 64; c++)
      if ((real'(c) - MID_CODE) * STEP_MV < offset_mv)
        count++;
    return 6'(count);
  endfunction

  // Outputs after edge n of a sequence that ends on final_code.
  function automatic outputs_t schedule(input int n, input logic [5:0] final_code);
    outputs_t want;
    int       decided;

    want.cal    = n < LAST_DECISION;
    want.irst   = n <= BITS_START
                  || (n <= LAST_DECISION && (n - BITS_START) % BIT_CYCLES == 0);
    want.strobe = n > BITS_START && n < LAST_DECISION
                  && (n - BITS_START) % BIT_CYCLES == STROBE_COUNT + 1;
    want.done   = n >= DONE_EDGE;
    want.sel    = n <= RUN_EDGE ? SEL_START : SEL_START << ((n - RUN_EDGE) % UNITS);

    // trial bit set at each decision, the bits above already kept or cleared
    if (n < BITS_START + BIT_CYCLES) begin
      want.code = CODE_START;
    end else if (n >= LAST_DECISION) begin
      want.code = final_code;
    end else begin
      decided   = (n - BITS_START) / BIT_CYCLES;
      want.code = (final_code & ~((6'd1 << (6 - decided)) - 6'd1)) | (6'd1 << (5 - decided));
    end
    return want;
  endfunction

  // ---------------------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------------------
  localparam real SPAN_MV = MID_CODE * STEP_MV;

  int    failures           = 0;
  int    cases              = 0;
  int    errors             = 0;
  real   lowest_residue_mv  = 1.0e3;
  real   highest_residue_mv = -1.0e3;
  string case_name;

  function automatic outputs_t observed();
    return {code, cal, irst, strobe, sel, done};
  endfunction

  task automatic compare(input outputs_t want, input string where);
    outputs_t got = observed();
    if (got !== want)
      report($sformatf("%s: code %0d cal %b irst %b strobe %b sel %b done %b, expected code %0d cal %b irst %b strobe %b sel %b done %b",
                       where, got.code, got.cal, got.irst, got.strobe, got.sel, got.done,
                       want.code, want.cal, want.irst, want.strobe, want.sel, want.done));
  endtask

  // DEM rotation, checked apart from the schedule so that a miss names it.
  // The pointer holds unit 0 for the two edges after done.
  logic [8:0] previous_sel;
  logic [8:0] visited;
  int         done_edges;

  task automatic report(input string message);
    errors++;
    if (errors <= 3 && failures < 10)
      $display("  %s %s", case_name, message);
  endtask

  task automatic close_case(input string name);
    cases++;
    if (errors != 0) begin
      failures++;
      $display("MISS %s: %0d mismatches", name, errors);
    end
  endtask

  task automatic check_rotation(input int edge_index);
    if (!$onehot(sel))
      report($sformatf("edge %0d: sel %b is not one-hot", edge_index, sel));
    if (done !== 1'b1) begin
      done_edges = 0;
    end else begin
      done_edges++;
      if (done_edges <= RUN_EDGE - DONE_EDGE + 1) begin
        visited = '0;
      end else begin
        if (sel !== {previous_sel[7:0], previous_sel[8]})
          report($sformatf("edge %0d: sel %b after %b, not the next unit", edge_index, sel, previous_sel));
        visited = visited | sel;
        if ((done_edges - (RUN_EDGE - DONE_EDGE + 1)) % UNITS == 0) begin
          if (visited !== '1)
            report($sformatf("edge %0d: units visited in the last 9 clocks %b", edge_index, visited));
          visited = '0;
        end
      end
      previous_sel = sel;
    end
  endtask

  // ---------------------------------------------------------------------------
  // one case
  // ---------------------------------------------------------------------------
  // A power-on reset, then a sequence with offset_mv. A loss of ready or rst_n
  // may start before edge loss_edge for low_edges edges; the restart then runs
  // with restart_mv, set as the inputs come back.
  task automatic run_case(
    input string name,
    input real   offset_mv,
    input loss_t loss,
    input int    loss_edge,
    input int    low_edges,
    input real   restart_mv,
    input int    last_edge
  );
    logic [5:0] first_code   = ideal_code(offset_mv);
    logic [5:0] restart_code = ideal_code(restart_mv);
    int         restart_edge = loss_edge + low_edges;
    real        residue_mv;

    case_name = name;
    errors    = 0;
    done_edges = 0;

    // power-on reset, then idle with ready low
    @(negedge clk);
    rst_n            = 1'b0;
    ready            = 1'b0;
    analog.offset_mv = offset_mv;
    #1 compare(schedule(0, first_code), "in reset");
    repeat (2) begin
      @(posedge clk);
      #1 compare(schedule(0, first_code), "in reset");
    end
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1 compare(schedule(0, first_code), "waiting for ready");
    end

    // sequence, edge by edge
    for (int e = 0; e <= last_edge; e++) begin
      outputs_t want;
      logic     low = loss != NONE && e >= loss_edge && e < restart_edge;

      @(negedge clk);
      if (loss == READY_LOSS)
        ready = !low;
      else
        ready = 1'b1;
      if (loss == RESET_LOSS && low && rst_n) begin
        rst_n = 1'b0;
        #1 compare(schedule(0, restart_code), $sformatf("reset before edge %0d", e));
      end else if (loss == RESET_LOSS && !low) begin
        rst_n = 1'b1;
      end
      if (loss != NONE && e == restart_edge)
        analog.offset_mv = restart_mv;

      // The synchroniser lets the old sequence run two more edges after a
      // loss of ready; a loss of rst_n acts at once.
      if (loss == NONE || e < loss_edge || (loss == READY_LOSS && e <= loss_edge + 1))
        want = schedule(e, first_code);
      else
        want = schedule(e < restart_edge ? 0 : e - restart_edge, restart_code);

      @(posedge clk);
      #1 compare(want, $sformatf("edge %0d", e));
      check_rotation(e);
    end

    // residue left at the amplifier input, inside the span only
    if (loss == NONE && !$isunknown(code) && offset_mv > -SPAN_MV && offset_mv < SPAN_MV) begin
      residue_mv = offset_mv - (real'(code) - MID_CODE) * STEP_MV;
      if (residue_mv < lowest_residue_mv)
        lowest_residue_mv = residue_mv;
      if (residue_mv > highest_residue_mv)
        highest_residue_mv = residue_mv;
    end

    close_case(name);
  endtask

  // ---------------------------------------------------------------------------
  // upset of the DEM pointer
  // ---------------------------------------------------------------------------
  // A sequence runs into run, then the pointer flops are forced to upset for
  // one clock. Within one period sel must be back on unit 0 and then rotate
  // one-hot through every unit, with done and the code untouched.
  logic [8:0] upset_sel;

  task automatic run_upset(input string name, input logic [8:0] upset);
    logic [5:0] final_code = ideal_code(1.3);
    logic [8:0] last_sel;
    int         recovered  = -1;

    case_name = name;
    errors    = 0;

    @(negedge clk);
    rst_n            = 1'b0;
    ready            = 1'b0;
    analog.offset_mv = 1.3;
    @(negedge clk);
    rst_n = 1'b1;
    ready = 1'b1;
    for (int e = 0; e <= RUN_EDGE + 4; e++)
      @(posedge clk);

    @(negedge clk);
    upset_sel = upset;
    force dut.sel = upset_sel;
    @(posedge clk);
    #1 release dut.sel;

    for (int e = 1; e <= 3 * UNITS; e++) begin
      last_sel = sel;
      @(posedge clk);
      #1;
      if (done !== 1'b1 || code !== final_code)
        report($sformatf("edge %0d after the upset: done %b code %0d, expected 1 and %0d", e, done, code, final_code));
      if (recovered < 0 && sel === SEL_START)
        recovered = e;
      else if (recovered >= 0 && sel !== {last_sel[7:0], last_sel[8]})
        report($sformatf("edge %0d after the upset: sel %b after %b, not the next unit", e, sel, last_sel));
    end
    if (recovered < 0 || recovered > UNITS)
      report($sformatf("sel not back on unit 0 within %0d edges of the upset %b", UNITS, upset));

    close_case(name);
  endtask

  // ---------------------------------------------------------------------------
  // cases
  // ---------------------------------------------------------------------------
  localparam int LONG_RUN  = RUN_EDGE + 6 * UNITS;
  localparam int SHORT_RUN = RUN_EDGE + 2 * UNITS;

  real beyond_mv [0:7];

  initial begin
    int  start_failures;
    real offset_mv;

    // every code, at 0.1, 0.5 and 0.9 of its step
    start_failures = failures;
    for (int target = 0; target < 64; target++)
      for (int k = 0; k < 3; k++) begin
        offset_mv = (real'(target) - MID_CODE + 0.1 + 0.4 * k) * STEP_MV;
        run_case($sformatf("code %0d at %+.3f mV", target, offset_mv), offset_mv, NONE, 0, 0, 0.0, SHORT_RUN);
      end
    $display("codes inside the span: 192 cases, %0d missed", failures - start_failures);

    // beyond the span, end codes
    start_failures = failures;
    beyond_mv[0] = 15.9;
    beyond_mv[1] = 16.5;
    beyond_mv[2] = 20.0;
    beyond_mv[3] = 100.0;
    beyond_mv[4] = -15.9;
    beyond_mv[5] = -16.5;
    beyond_mv[6] = -20.0;
    beyond_mv[7] = -100.0;
    for (int k = 0; k < 8; k++)
      run_case($sformatf("end code at %+.1f mV", beyond_mv[k]), beyond_mv[k], NONE, 0, 0, 0.0, SHORT_RUN);
    $display("offsets beyond the span: 8 cases, %0d missed", failures - start_failures);

    // DEM rotation over six periods
    start_failures = failures;
    run_case("rotation", 1.3, NONE, 0, 0, 0.0, LONG_RUN);
    $display("rotation: 1 case, %0d missed", failures - start_failures);

    // pointer upsets in run
    start_failures = failures;
    run_upset("two units in the Q1 role", 9'b000010001);
    run_upset("two units, one of them unit 8", 9'b100000100);
    run_upset("no unit in the Q1 role", 9'b000000000);
    $display("pointer upsets: 3 cases, %0d missed", failures - start_failures);

    // loss of ready, mid-sequence and in run
    start_failures = failures;
    run_case("ready lost in settle",        3.1,   READY_LOSS,  10,                 6,  -2.6,   SHORT_RUN);
    run_case("ready lost mid-bit",          -1.6,  READY_LOSS,  60,                 6,  7.9,    SHORT_RUN);
    run_case("ready lost at a strobe",      3.1,   READY_LOSS,  47,                 4,  -9.9,   SHORT_RUN);
    run_case("ready lost at a decision",    3.1,   READY_LOSS,  48,                 4,  12.4,   SHORT_RUN);
    run_case("ready lost in release",       -5.0,  READY_LOSS,  LAST_DECISION - 1,  5,  5.1,    SHORT_RUN);
    run_case("ready lost in run",           1.3,   READY_LOSS,  RUN_EDGE + 13,      8,  -14.1,  SHORT_RUN);
    run_case("ready low one cycle in run",  1.3,   READY_LOSS,  RUN_EDGE + 4,       1,  -0.6,   SHORT_RUN);
    $display("loss of ready: 7 cases, %0d missed", failures - start_failures);

    // loss of rst_n, mid-sequence and in run
    start_failures = failures;
    run_case("reset in settle",             3.1,   RESET_LOSS,  10,                 3,  -2.6,   SHORT_RUN);
    run_case("reset mid-bit",               -1.6,  RESET_LOSS,  60,                 3,  7.9,    SHORT_RUN);
    run_case("reset during a strobe",       3.1,   RESET_LOSS,  50,                 2,  -9.9,   SHORT_RUN);
    run_case("reset in release",            -5.0,  RESET_LOSS,  DONE_EDGE,          2,  5.1,    SHORT_RUN);
    run_case("reset in run",                1.3,   RESET_LOSS,  RUN_EDGE + 13,      3,  -14.1,  SHORT_RUN);
    run_case("reset for one cycle in run",  1.3,   RESET_LOSS,  RUN_EDGE + 4,       1,  -0.6,   SHORT_RUN);
    $display("loss of rst_n: 6 cases, %0d missed", failures - start_failures);

    $display("residue after the search, inside the span: %+.3f to %+.3f mV",
             lowest_residue_mv, highest_residue_mv);
    $display("cases: %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
