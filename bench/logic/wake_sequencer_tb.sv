`timescale 1ns/1ps

package wake_reference;

  localparam real PERIOD = 20.0;
  localparam real SETTLE = 4.0;            // gate-level netlist with unit delays settles well inside this
  localparam real RAIL_OK_DELAY_MIN = 23.0; // RAIL_OK rise after PD falls, whole circuit, CI run of commit 126c2d5 (before the bandgap detector)
  localparam real RAIL_OK_DELAY_MAX = 74.0;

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
  localparam int RANDOM_TRIALS = 80;
  localparam int PD_PIN = 0;
  localparam int VDD_RAIL = 1;
  localparam int VDDH_RAIL = 2;

  // CLOCK
  logic clock_source = 1'b0;
  logic clock_run = 1'b1;
  wire  CLK = clock_source & clock_run;

  always #(PERIOD / 2) clock_source = ~clock_source;

  // UNITS UNDER TEST
  // Both units start awake with their flops unknown, as after an upset.
  // Unit 0 is reset after two cycles and takes every sequence. Unit 1 runs
  // unreset with the clock going until its brown-out case.
  logic [1:0] pd = 2'b00;
  logic [1:0] vdd_good = 2'b11;
  logic [1:0] vddh_good = 2'b11;
  logic [1:0] rail_ok = 2'b11;
  logic [5:0] wake_count [2] = '{6'd0, 6'd0};
  real        rail_ok_delay [2] = '{RAIL_OK_DELAY_MIN, RAIL_OK_DELAY_MIN};
  wire  [1:0] hold;

  genvar unit_index;
  generate
    for (unit_index = 0; unit_index < 2; unit_index++) begin : unit
      int release_number = 0;
      int due_release = 0;

      // RAIL_OK AS THE DETECTOR DRIVES IT
      // High only while both rails are good and PD is low. It falls at once
      // and rises rail_ok_delay after the last of the three, so a release
      // shorter than the delay never reaches the sequencer.
      always @(pd[unit_index] or vdd_good[unit_index] or vddh_good[unit_index]) begin
        release_number++;
        if (pd[unit_index] || !vdd_good[unit_index] || !vddh_good[unit_index])
          rail_ok[unit_index] = 1'b0;
        else
          due_release <= #(rail_ok_delay[unit_index]) release_number;
      end

      always @(due_release)
        if (due_release == release_number)
          rail_ok[unit_index] = 1'b1;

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

  // RAIL_OK DELAY
  // Inputs move 1 to 15 ns after a clock edge, clear of the edge itself, and
  // the RAIL_OK rise that follows a release is kept in the same window.
  function automatic bit clear_of_edge(input real time_after_edge);
    real phase;
    phase = time_after_edge - PERIOD * $floor(time_after_edge / PERIOD);
    return phase >= 1.0 && phase <= 15.0;
  endfunction

  function automatic real random_delay(input real phase);
    real delay;
    do
      delay = RAIL_OK_DELAY_MIN + ($unsigned($random(seed)) % 511) / 10.0;
    while (!clear_of_edge(phase + delay));
    return delay;
  endfunction

  // SUPPLY AND POWER-DOWN EVENTS
  // Source 0 is PD, 1 the core rail and 2 the 5 V rail.
  task automatic set_source(input int unit_number, input int source, input bit lost);
    case (source)
      PD_PIN:   pd[unit_number] = lost;
      VDD_RAIL: vdd_good[unit_number] = !lost;
      default:  vddh_good[unit_number] = !lost;
    endcase
  endtask

  task automatic lose(input int unit_number, input int source, input real phase);
    @(posedge clock_source);
    #(phase);
    set_source(unit_number, source, 1'b1);
    #(SETTLE);
    expect_hold(unit_number, 1'b1, "reset asserted");
  endtask

  task automatic restore(input int unit_number, input int source, input real phase, input real delay);
    if (!clear_of_edge(phase + delay))
      $fatal(1, "RAIL_OK delay %0.1f ns after phase %0.1f ns lands on a clock edge", delay, phase);
    @(posedge clock_source);
    #(phase);
    rail_ok_delay[unit_number] = delay;
    set_source(unit_number, source, 1'b0);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clock_source);
  endtask

  // EXACT DROP EDGE
  // Waits for RAIL_OK with PD low, then counts CLK edges until HOLD falls
  // and demands the exact edge, so a drop one edge early or late fails.
  task automatic count_to_drop(input int unit_number, input logic [5:0] code, input string label);
    int edge_number;
    int expected;
    expected = drop_edge(code);
    wait (pd[unit_number] === 1'b0 && rail_ok[unit_number] === 1'b1);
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
                      input real phase, input real delay, input string label);
    wake_count[unit_number] = code;
    restore(unit_number, source, phase, delay);
    count_to_drop(unit_number, code, label);
    wait_cycles(3);
    expect_hold(unit_number, 1'b0, {label, " stays low"});
  endtask

  task automatic stop_clock();
    @(negedge clock_source);
    #(1.0);
    clock_run = 1'b0;
  endtask

  task automatic start_clock();
    @(negedge clock_source);
    #(1.0);
    clock_run = 1'b1;
  endtask

  // SEQUENCES
  real phases [7] = '{1.0, 3.0, 5.0, 7.5, 10.0, 12.5, 15.0};
  logic [5:0] codes [14] = '{6'd0, 6'd1, 6'd25, 6'd26, 6'd32, 6'd63, 6'd2,
                             6'd13, 6'd24, 6'd27, 6'd31, 6'd33, 6'd47, 6'd62};

  initial begin
    // RESET FROM UNKNOWN STATE
    wait_cycles(2);
    lose(0, PD_PIN, 5.0);
    wait_cycles(2);
    expect_hold(0, 1'b1, "reset held");

    // WAKE COUNTS AND RELEASE PHASES
    for (int i = 0; i < 14; i++) begin
      for (int j = 0; j < 2; j++) begin
        real phase;
        phase = phases[(i + 3 * j) % 7];
        wake(0, PD_PIN, codes[i], phase, random_delay(phase), "wake");
        lose(0, PD_PIN, phases[(i + j) % 7]);
        wait_cycles(2);
      end
    end

    // EVERY PHASE AT THE DEFAULT COUNT
    foreach (phases[k]) begin
      wake(0, PD_PIN, 6'd0, phases[k], random_delay(phases[k]), "phase sweep");
      lose(0, PD_PIN, 2.0);
      wait_cycles(1);
    end

    // SHORTEST AND LONGEST RAIL_OK DELAY
    wake(0, PD_PIN, 6'd32, 5.0, RAIL_OK_DELAY_MIN, "shortest RAIL_OK delay");
    lose(0, PD_PIN, 4.0);
    wait_cycles(2);
    wake(0, PD_PIN, 6'd32, 10.0, RAIL_OK_DELAY_MAX, "longest RAIL_OK delay");
    lose(0, PD_PIN, 4.0);
    wait_cycles(2);

    // POWER-DOWN BEFORE RAIL_OK RISES
    wake_count[0] = 6'd26;
    restore(0, PD_PIN, 3.0, 60.0);
    wait_cycles(1);
    lose(0, PD_PIN, 6.0);
    wait_cycles(6);
    expect_hold(0, 1'b1, "RAIL_OK never rose");
    wake(0, PD_PIN, 6'd26, 8.0, 35.0, "after power-down before RAIL_OK");
    lose(0, PD_PIN, 3.0);
    wait_cycles(2);

    // POWER-DOWN MID-COUNT
    wake_count[0] = 6'd32;
    restore(0, PD_PIN, 4.0, 40.0);
    wait_cycles(20);
    lose(0, PD_PIN, 9.0);
    wait_cycles(4);
    wake(0, PD_PIN, 6'd32, 6.0, 45.0, "after power-down mid-count");

    // POWER-DOWN WHILE AWAKE
    lose(0, PD_PIN, 8.0);
    wait_cycles(3);
    wake(0, PD_PIN, 6'd63, 11.0, random_delay(11.0), "after power-down while awake");

    // SHORT POWER-DOWN PULSE LATE IN THE COUNT
    lose(0, PD_PIN, 3.0);
    wait_cycles(2);
    wake_count[0] = 6'd26;
    restore(0, PD_PIN, 11.0, 32.0);
    wait_cycles(27);
    #(5.0);
    rail_ok_delay[0] = 45.0;
    pd[0] = 1'b1;
    #(SETTLE);
    expect_hold(0, 1'b1, "power-down pulse");
    pd[0] = 1'b0;
    count_to_drop(0, 6'd26, "after power-down pulse");

    // SHORT POWER-DOWN PULSE WHILE AWAKE
    wait_cycles(4);
    #(12.0);
    rail_ok_delay[0] = 70.0;
    pd[0] = 1'b1;
    #(1.0);
    pd[0] = 1'b0;
    #(SETTLE);
    expect_hold(0, 1'b1, "power-down pulse while awake");
    count_to_drop(0, 6'd26, "after power-down pulse while awake");

    // CORE RAIL LOST MID-COUNT
    wait_cycles(2);
    lose(0, VDD_RAIL, 6.0);
    wait_cycles(3);
    wake_count[0] = 6'd40;
    restore(0, VDD_RAIL, 13.0, 30.0);
    wait_cycles(17);
    lose(0, VDD_RAIL, 2.0);
    wait_cycles(5);
    wake(0, VDD_RAIL, 6'd40, 7.0, random_delay(7.0), "after core rail lost mid-count");

    // 5 V RAIL LOST WHILE AWAKE
    lose(0, VDDH_RAIL, 10.0);
    wait_cycles(8);
    expect_hold(0, 1'b1, "5 V rail low");
    wake(0, VDDH_RAIL, 6'd40, 4.0, random_delay(4.0), "after 5 V rail lost while awake");

    // 5 V RAIL LOST MID-COUNT
    lose(0, VDDH_RAIL, 14.0);
    wait_cycles(2);
    wake_count[0] = 6'd0;
    restore(0, VDDH_RAIL, 1.0, 34.0);
    wait_cycles(33);
    lose(0, VDDH_RAIL, 5.0);
    wait_cycles(4);
    wake(0, VDDH_RAIL, 6'd0, 12.0, random_delay(12.0), "after 5 V rail lost late in the count");

    // CORE RAIL DIP WHILE AWAKE
    wait_cycles(2);
    #(9.0);
    rail_ok_delay[0] = 52.0;
    vdd_good[0] = 1'b0;
    #(2.0);
    vdd_good[0] = 1'b1;
    #(SETTLE);
    expect_hold(0, 1'b1, "core rail dip");
    count_to_drop(0, 6'd0, "after core rail dip");

    // 5 V RAIL LATE AFTER POWER-DOWN
    // PD is released first, so RAIL_OK follows the 5 V rail.
    lose(0, PD_PIN, 7.0);
    lose(0, VDDH_RAIL, 3.0);
    wait_cycles(3);
    wake_count[0] = 6'd26;
    restore(0, PD_PIN, 2.0, random_delay(2.0));
    wait_cycles(30);
    expect_hold(0, 1'b1, "5 V rail still low");
    wake(0, VDDH_RAIL, 6'd26, 9.0, random_delay(9.0), "5 V rail after power-down");

    // BOTH RAILS LOST IN POWER-DOWN
    lose(0, PD_PIN, 5.0);
    lose(0, VDD_RAIL, 8.0);
    lose(0, VDDH_RAIL, 12.0);
    wait_cycles(3);
    restore(0, VDD_RAIL, 6.0, random_delay(6.0));
    restore(0, VDDH_RAIL, 2.0, random_delay(2.0));
    wait_cycles(10);
    expect_hold(0, 1'b1, "rails back in power-down");
    wake(0, PD_PIN, 6'd33, 14.0, random_delay(14.0), "rails back before power-down ends");

    // CLOCK STOPPED IN POWER-DOWN
    lose(0, PD_PIN, 7.0);
    stop_clock();
    wait_cycles(20);
    expect_hold(0, 1'b1, "clock stopped in power-down");
    start_clock();
    wait_cycles(3);
    wake(0, PD_PIN, 6'd32, 5.0, random_delay(5.0), "clock restarted in power-down");

    // CLOCK STOPPED THROUGH THE RELEASE
    lose(0, PD_PIN, 7.0);
    stop_clock();
    wake_count[0] = 6'd0;
    restore(0, PD_PIN, 9.0, random_delay(9.0));
    wait_cycles(100);
    expect_hold(0, 1'b1, "clock stopped after release");
    start_clock();
    count_to_drop(0, 6'd0, "clock restarted after release");

    // CLOCK STOPPED MID-COUNT
    lose(0, PD_PIN, 7.0);
    wait_cycles(2);
    wake_count[0] = 6'd30;
    restore(0, PD_PIN, 14.0, random_delay(14.0));
    fork
      count_to_drop(0, 6'd30, "clock paused mid-count");
      begin
        wait (rail_ok[0] === 1'b1);
        repeat (12) @(posedge CLK);
        stop_clock();
        wait_cycles(50);
        expect_hold(0, 1'b1, "clock paused");
        start_clock();
      end
    join

    // POWER-DOWN AND RAIL LOSS WITH THE CLOCK STOPPED
    stop_clock();
    wait_cycles(3);
    expect_hold(0, 1'b0, "low with clock stopped");
    lose(0, PD_PIN, 12.0);
    wait_cycles(20);
    expect_hold(0, 1'b1, "power-down with clock stopped");
    restore(0, PD_PIN, 3.0, random_delay(3.0));
    start_clock();
    count_to_drop(0, 6'd30, "clock restarted after power-down");
    stop_clock();
    wait_cycles(3);
    lose(0, VDD_RAIL, 6.0);
    wait_cycles(20);
    expect_hold(0, 1'b1, "rail loss with clock stopped");
    start_clock();
    wait_cycles(4);

    // RANDOM SEQUENCES
    // Each trial restores the source that holds the reset, then either
    // interrupts the count or waits for the drop, and resets again from a
    // randomly chosen source.
    held_by = VDD_RAIL;
    for (int trial = 0; trial < RANDOM_TRIALS; trial++) begin
      logic [5:0] code;
      bit   interrupt;
      real  phase;
      code = $unsigned($random(seed)) % 64;
      interrupt = ($unsigned($random(seed)) % 4) == 0;
      phase = 1.0 + ($unsigned($random(seed)) % 141) / 10.0;
      if (interrupt) begin
        wake_count[0] = code;
        restore(0, held_by, phase, random_delay(phase));
        wait_cycles(1 + $unsigned($random(seed)) % 60);
      end else begin
        wake(0, held_by, code, phase, random_delay(phase), "random");
      end
      held_by = $unsigned($random(seed)) % 3;
      lose(0, held_by, 1.0 + ($unsigned($random(seed)) % 141) / 10.0);
      wait_cycles(1 + $unsigned($random(seed)) % 3);
    end

    // BROWN-OUT WITH FLOPS UNKNOWN
    // Unit 1 has run with PD low and no reset since time zero.
    lose(1, VDD_RAIL, 8.0);
    wait_cycles(10);
    expect_hold(1, 1'b1, "core rail low");
    wake(1, VDD_RAIL, 6'd0, 5.0, random_delay(5.0), "brown-out release");
    lose(1, VDD_RAIL, 10.0);
    wait_cycles(3);
    wake_count[1] = 6'd1;
    restore(1, VDD_RAIL, 3.0, random_delay(3.0));
    wait_cycles(15);
    lose(1, VDD_RAIL, 14.0);
    wait_cycles(2);
    wake(1, VDD_RAIL, 6'd1, 12.0, random_delay(12.0), "second brown-out");

    // SUMMARY
    wait_cycles(5);
    failures += unit[0].monitor.failures + unit[1].monitor.failures;
    unknown_outputs += unit[0].monitor.unknown_outputs + unit[1].monitor.unknown_outputs;
    if (unit[0].monitor.checks == 0 || unit[1].monitor.checks == 0) begin
      failures++;
      $display("FAIL a unit was never reset, so its cycles went unchecked");
    end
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
