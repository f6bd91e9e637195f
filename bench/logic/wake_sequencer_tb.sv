`timescale 1ns/1ps

package wake_reference;

  localparam real PERIOD = 20.0;
  localparam real SETTLE = 4.0;   // gate-level netlist with unit delays settles well inside this

  // Rising CLK edges from the first edge that sees the released reset to
  // the edge that drops HOLD, counting that first edge as 1.
  function automatic int drop_edge(input logic [5:0] code);
    int cycles;
    if (code == 0)
      cycles = 32;
    else if (code <= 25)
      cycles = 26;
    else
      cycles = code;
    return cycles + 3;
  endfunction

endpackage


// REFERENCE MODEL AND CYCLE CHECK
module sequencer_monitor (
  input logic       clock_source,
  input logic       CLK,
  input logic       PD,
  input logic       RAIL_OK,
  input logic [5:0] WAKE_COUNT,
  input logic       HOLD
);
  import wake_reference::*;

  int   failures = 0;
  int   unknown_outputs = 0;
  int   checks = 0;
  int   edges = 0;
  logic expected_hold = 1'bx;
  bit   was_reset = 0;

  wire reset = PD | ~RAIL_OK;

  always @(posedge CLK or posedge reset) begin
    if (reset) begin
      expected_hold = 1'b1;
      edges = 0;
      was_reset = 1;
    end else if (expected_hold === 1'b1) begin
      edges = edges + 1;
      if (edges == drop_edge(WAKE_COUNT))
        expected_hold = 1'b0;
    end
  end

  task automatic check(input string label);
    if (!was_reset)
      return;
    checks++;
    if ($isunknown(HOLD)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("UNKNOWN %m %s: HOLD=%b at %0t", label, HOLD, $realtime);
    end else if (HOLD !== expected_hold) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %m %s: HOLD=%b, model %b, edge %0d, at %0t",
                 label, HOLD, expected_hold, edges, $realtime);
    end
  endtask

  // Every cycle is compared 1 ns before the next edge of the free-running
  // time base, so stopped-clock intervals are checked as well.
  always @(posedge clock_source) begin
    #(PERIOD - 1.0);
    check("cycle");
  end

endmodule


module wake_sequencer_tb;
  import wake_reference::*;

  localparam int SEED = 20260117;
  localparam int RANDOM_TRIALS = 60;

  // CLOCK
  logic clock_source = 1'b0;
  logic clock_run = 1'b1;
  wire  CLK = clock_source & clock_run;

  always #(PERIOD / 2) clock_source = ~clock_source;

  // UNITS UNDER TEST
  // Unit 0 takes every sequence. Unit 1 is left unreset with the clock
  // running until its brown-out case, so its flops start unknown.
  logic [1:0] pd;
  logic [1:0] rail_ok;
  logic [5:0] wake_count [2];
  wire  [1:0] hold;

  genvar unit_index;
  generate
    for (unit_index = 0; unit_index < 2; unit_index++) begin : unit
      wake_sequencer dut (
        .CLK        (CLK),
        .PD         (pd[unit_index]),
        .RAIL_OK    (rail_ok[unit_index]),
        .WAKE_COUNT (wake_count[unit_index]),
        .HOLD       (hold[unit_index])
      );
      sequencer_monitor monitor (
        .clock_source (clock_source),
        .CLK          (CLK),
        .PD           (pd[unit_index]),
        .RAIL_OK      (rail_ok[unit_index]),
        .WAKE_COUNT   (wake_count[unit_index]),
        .HOLD         (hold[unit_index])
      );
    end
  endgenerate

  int failures = 0;
  int unknown_outputs = 0;
  int wakes = 0;
  int seed = SEED;
  int held_by;

  // CHECKS
  task automatic expect_hold(input int unit_number, input logic value, input string label);
    if ($isunknown(hold[unit_number])) begin
      unknown_outputs++;
      $display("UNKNOWN unit %0d %s: HOLD=%b at %0t", unit_number, label, hold[unit_number], $realtime);
    end else if (hold[unit_number] !== value) begin
      failures++;
      $display("FAIL unit %0d %s: HOLD=%b, expected %b at %0t",
               unit_number, label, hold[unit_number], value, $realtime);
    end
  endtask

  // RESET CONTROL
  // Source 0 is PD, source 1 is RAIL_OK. Inputs move only at a phase of
  // 1 to 15 ns after a clock edge, clear of the edge itself.
  task automatic set_reset(input int unit_number, input int source, input bit active);
    if (source == 0)
      pd[unit_number] = active;
    else
      rail_ok[unit_number] = !active;
  endtask

  task automatic enter_reset(input int unit_number, input int source, input real phase);
    @(posedge clock_source);
    #(phase);
    set_reset(unit_number, source, 1'b1);
    #(SETTLE);
    expect_hold(unit_number, 1'b1, "reset asserted");
  endtask

  task automatic leave_reset(input int unit_number, input int source, input real phase);
    @(posedge clock_source);
    #(phase);
    set_reset(unit_number, source, 1'b0);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clock_source);
  endtask

  // EXACT DROP EDGE
  // Called right after the release. Counts CLK edges until HOLD falls and
  // demands the exact edge, so a drop one edge early or late is a failure.
  task automatic count_to_drop(input int unit_number, input logic [5:0] code, input string label);
    int edge_number;
    int expected;
    expected = drop_edge(code);
    edge_number = 0;
    while (edge_number < 100 && (edge_number == 0 || hold[unit_number] === 1'b1)) begin
      @(posedge CLK);
      edge_number++;
      #(SETTLE);
    end
    wakes++;
    if ($isunknown(hold[unit_number])) begin
      unknown_outputs++;
      $display("UNKNOWN unit %0d %s: HOLD=%b after edge %0d", unit_number, label, hold[unit_number], edge_number);
    end else if (hold[unit_number] !== 1'b0 || edge_number != expected) begin
      failures++;
      $display("FAIL unit %0d %s WAKE_COUNT=%0d: HOLD fell on edge %0d, expected edge %0d",
               unit_number, label, code, edge_number, expected);
    end
  endtask

  task automatic wake(input int unit_number, input int source, input logic [5:0] code,
                      input real phase, input string label);
    wake_count[unit_number] = code;
    leave_reset(unit_number, source, phase);
    count_to_drop(unit_number, code, label);
    wait_cycles(3);
    expect_hold(unit_number, 1'b0, {label, " stays low"});
  endtask

  // SEQUENCES
  real phases [7] = '{1.0, 3.0, 5.0, 7.5, 10.0, 12.5, 15.0};
  logic [5:0] codes [14] = '{6'd0, 6'd1, 6'd25, 6'd26, 6'd32, 6'd63, 6'd2,
                             6'd13, 6'd24, 6'd27, 6'd31, 6'd33, 6'd47, 6'd62};

  initial begin
    pd = 2'b00;
    rail_ok = 2'b11;
    wake_count[0] = 6'd0;
    wake_count[1] = 6'd0;

    // RESET FROM UNKNOWN STATE
    wait_cycles(2);
    enter_reset(0, 0, 5.0);
    wait_cycles(2);
    expect_hold(0, 1'b1, "reset held");

    // WAKE COUNTS AND RELEASE PHASES
    for (int i = 0; i < 14; i++) begin
      for (int j = 0; j < 2; j++) begin
        wake(0, 0, codes[i], phases[(i + 3 * j) % 7], "wake");
        enter_reset(0, 0, phases[(i + j) % 7]);
        wait_cycles(2);
      end
    end

    // EVERY PHASE AT THE DEFAULT COUNT
    foreach (phases[k]) begin
      wake(0, 0, 6'd0, phases[k], "phase sweep");
      enter_reset(0, 0, 2.0);
      wait_cycles(1);
    end

    // SECOND POWER-DOWN MID-COUNT
    wake_count[0] = 6'd32;
    leave_reset(0, 0, 4.0);
    wait_cycles(20);
    enter_reset(0, 0, 9.0);
    wait_cycles(4);
    wake(0, 0, 6'd32, 6.0, "after mid-count power-down");
    enter_reset(0, 0, 3.0);

    // SHORT PULSE LATE IN THE COUNT
    wake_count[0] = 6'd26;
    leave_reset(0, 0, 11.0);
    wait_cycles(27);
    #(5.0);
    pd[0] = 1'b1;
    #(SETTLE);
    expect_hold(0, 1'b1, "short pulse");
    pd[0] = 1'b0;
    count_to_drop(0, 6'd26, "after short pulse");

    // POWER-DOWN AFTER THE DROP
    enter_reset(0, 0, 8.0);
    wait_cycles(3);

    // RAIL LOSS OVERLAPPING POWER-DOWN
    enter_reset(0, 1, 6.0);
    leave_reset(0, 0, 2.0);
    wait_cycles(10);
    expect_hold(0, 1'b1, "rail still low");
    wake(0, 1, 6'd40, 13.0, "rail release after power-down");

    // STOPPED CLOCK IN RESET
    enter_reset(0, 0, 7.0);
    @(negedge clock_source);
    #(1.0);
    clock_run = 1'b0;
    wake_count[0] = 6'd0;
    leave_reset(0, 0, 9.0);
    wait_cycles(100);
    expect_hold(0, 1'b1, "clock stopped after release");
    @(negedge clock_source);
    #(1.0);
    clock_run = 1'b1;
    count_to_drop(0, 6'd0, "clock restarted");

    // STOPPED CLOCK MID-COUNT
    enter_reset(0, 0, 7.0);
    wait_cycles(2);
    wake_count[0] = 6'd30;
    leave_reset(0, 0, 14.0);
    fork
      count_to_drop(0, 6'd30, "clock paused mid-count");
      begin
        repeat (12) @(posedge CLK);
        @(negedge clock_source);
        #(1.0);
        clock_run = 1'b0;
        wait_cycles(50);
        expect_hold(0, 1'b1, "clock paused");
        @(negedge clock_source);
        #(1.0);
        clock_run = 1'b1;
      end
    join

    // POWER-DOWN WITH THE CLOCK STOPPED
    @(negedge clock_source);
    #(1.0);
    clock_run = 1'b0;
    wait_cycles(3);
    expect_hold(0, 1'b0, "low with clock stopped");
    enter_reset(0, 0, 12.0);
    wait_cycles(20);
    expect_hold(0, 1'b1, "power-down with clock stopped");
    @(negedge clock_source);
    #(1.0);
    clock_run = 1'b1;
    wait_cycles(4);

    // RANDOM SEQUENCES
    // Each trial releases the source that holds the reset, then either
    // interrupts the count or waits for the drop, and resets again from a
    // randomly chosen source.
    held_by = 0;
    for (int trial = 0; trial < RANDOM_TRIALS; trial++) begin
      logic [5:0] code;
      bit   interrupt;
      real  phase;
      code = $unsigned($random(seed)) % 64;
      interrupt = ($unsigned($random(seed)) % 4) == 0;
      phase = 1.0 + ($unsigned($random(seed)) % 141) / 10.0;
      if (interrupt) begin
        wake_count[0] = code;
        leave_reset(0, held_by, phase);
        wait_cycles(1 + $unsigned($random(seed)) % 60);
      end else begin
        wake(0, held_by, code, phase, "random");
      end
      held_by = $unsigned($random(seed)) % 2;
      enter_reset(0, held_by, 1.0 + ($unsigned($random(seed)) % 141) / 10.0);
      wait_cycles(1 + $unsigned($random(seed)) % 3);
    end

    // BROWN-OUT WITH FLOPS UNKNOWN
    // Unit 1 has run with PD low and no reset since time zero.
    enter_reset(1, 1, 8.0);
    wait_cycles(10);
    expect_hold(1, 1'b1, "rail low");
    wake(1, 1, 6'd0, 5.0, "brown-out release");
    enter_reset(1, 1, 10.0);
    wait_cycles(3);
    wake_count[1] = 6'd1;
    leave_reset(1, 1, 3.0);
    wait_cycles(15);
    enter_reset(1, 1, 14.0);
    wait_cycles(2);
    wake(1, 1, 6'd1, 12.0, "second brown-out");

    wait_cycles(5);
    failures += unit[0].monitor.failures + unit[1].monitor.failures;
    unknown_outputs += unit[0].monitor.unknown_outputs + unit[1].monitor.unknown_outputs;
    $display("wakes = %0d", wakes);
    $display("cycle_checks = %0d", unit[0].monitor.checks + unit[1].monitor.checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(2_000_000);
    $display("TIMEOUT at %0t", $realtime);
    $fatal(1, "bench did not finish");
  end

endmodule
