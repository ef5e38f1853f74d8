// Sequencer bench

`timescale 1ns / 1ps

module sequencer_tb;

  logic       EN;
  logic       TEST;
  logic       TCLK;
  logic       LINEAR;
  logic [3:0] GAIN;
  wire  [3:0] CODE;
  wire        LNAON;
  wire        LNALIN;
  wire        TESTON;

  int   failures = 0;
  int   unknown_outputs = 0;
  int   case_failures;
  int   reports = 0;
  real  period;
  string where;

  // LINEAR during a case: held low, held high, or toggled within each clock period
  typedef enum {LinearLow, LinearHigh, LinearToggle} linear_mode_t;
  linear_mode_t linear_mode;

  localparam int MaxReports = 40;
  localparam int TestPeriods = 19;

  sequencer dut (
      .EN    (EN),
      .TEST  (TEST),
      .TCLK  (TCLK),
      .LINEAR(LINEAR),
      .GAIN  (GAIN),
      .CODE  (CODE),
      .LNAON (LNAON),
      .LNALIN(LNALIN),
      .TESTON(TESTON)
  );

  // Compare all outputs
  task automatic expect_outputs(input logic [3:0] code, input logic lnaon, input logic lnalin,
                                input logic teston, input string moment);
    if (CODE !== code || LNAON !== lnaon || LNALIN !== lnalin || TESTON !== teston) begin
      failures++;
      case_failures++;
      if (reports < MaxReports) begin
        reports++;
        $write("  mismatch at %0.3f ns, %s, %s, LINEAR %b: ", $realtime, where, moment, LINEAR);
        $display("CODE %b LNAON %b LNALIN %b TESTON %b, expected %b %b %b %b", CODE, LNAON, LNALIN, TESTON,
                 code, lnaon, lnalin, teston);
      end
    end
  endtask

  // Expected outputs of normal mode and power-down; LNALIN follows LINEAR in normal mode only
  task automatic expect_normal(input string moment);
    expect_outputs(GAIN, 1'b1, LINEAR, 1'b0, moment);
  endtask

  task automatic expect_power_down(input string moment);
    expect_outputs(4'd0, 1'b0, 1'b0, 1'b0, moment);
  endtask

  // Count unknown output bits
  task automatic count_unknown(input string moment);
    int found;
    found = 0;
    foreach (CODE[i]) if ($isunknown(CODE[i])) found++;
    if ($isunknown(LNAON)) found++;
    if ($isunknown(LNALIN)) found++;
    if ($isunknown(TESTON)) found++;
    unknown_outputs += found;
    $display("  reset test, %s: %0d unknown output bits", moment, found);
  endtask

  // LINEAR at the start of a case
  task automatic start_linear;
    LINEAR = (linear_mode == LinearHigh);
  endtask

  // Toggle LINEAR when the case asks for it
  task automatic toggle_linear;
    if (linear_mode == LinearToggle) LINEAR = ~LINEAR;
  endtask

  function automatic string linear_name(input linear_mode_t mode);
    case (mode)
      LinearLow:  return "LINEAR low";
      LinearHigh: return "LINEAR high";
      default:    return "LINEAR toggling";
    endcase
  endfunction

  // Drive one full TCLK period from its rising edge
  task automatic clock_period;
    TCLK = 1'b1;
    #(period / 2);
    TCLK = 1'b0;
    #(period / 2);
  endtask

  // Drive one full TCLK period from its rising edge, toggling LINEAR as the case asks and checking
  // normal mode or power-down in each half, after the change.
  // Period k toggles on the rising edge itself, an eighth after it, or an eighth after the falling edge.
  task automatic clock_period_checked(input bit normal, input int k, input string moment);
    int slot;
    slot = k % 3;
    TCLK = 1'b1;
    if (slot == 0) toggle_linear();
    #(period / 8);
    if (slot == 1) toggle_linear();
    #(period / 8);
    if (normal) expect_normal($sformatf("%s, period %0d high", moment, k));
    else expect_power_down($sformatf("%s, period %0d high", moment, k));
    #(period / 4) TCLK = 1'b0;
    #(period / 8);
    if (slot == 2) toggle_linear();
    #(period / 8);
    if (normal) expect_normal($sformatf("%s, period %0d low", moment, k));
    else expect_power_down($sformatf("%s, period %0d low", moment, k));
    #(period / 4);
  endtask

  // Raise TEST or EN at a chosen point of the clock
  // phase: "low" = offset after a falling edge, "high" = offset after a rising edge,
  // "idle_low" and "idle_high" = clock stopped at that level for three periods around the step.
  // LINEAR, when toggling, changes just before the step and again once the test mode has begun.
  task automatic step_enable(input bit by_enable, input string phase, input real offset);
    if (phase == "low") begin
      TCLK = 1'b1;
      #(period / 2);
      TCLK = 1'b0;
      #(offset);
      toggle_linear();
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #0.05 expect_outputs(4'd0, 1'b0, 1'b0, 1'b1, "before the first full period");
      toggle_linear();
      #0.05 expect_outputs(4'd0, 1'b0, 1'b0, 1'b1, "LINEAR changed before the first full period");
      #(period / 2 - offset - 0.1);
    end else if (phase == "high") begin
      TCLK = 1'b1;
      #(offset);
      toggle_linear();
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #0.05 expect_outputs(4'd0, 1'b0, 1'b0, 1'b1, "before the first full period");
      toggle_linear();
      #0.05 expect_outputs(4'd0, 1'b0, 1'b0, 1'b1, "LINEAR changed before the first full period");
      #(period / 2 - offset - 0.1);
      TCLK = 1'b0;
      #(period / 2);
    end else if (phase == "idle_low") begin
      TCLK = 1'b0;
      #(1.5 * period);
      toggle_linear();
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #(0.75 * period);
      toggle_linear();
      #(0.75 * period);
      expect_outputs(4'd0, 1'b0, 1'b0, 1'b1, "clock idle low");
    end else if (phase == "idle_high") begin
      TCLK = 1'b1;
      #(1.5 * period);
      toggle_linear();
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #(0.75 * period);
      toggle_linear();
      #(0.75 * period);
      expect_outputs(4'd0, 1'b0, 1'b0, 1'b1, "clock idle high");
      TCLK = 1'b0;
      #(period / 2);
    end else $fatal(1, "unknown phase %s", phase);
  endtask

  // Run one test-mode entry and check the code in both halves of each period
  task automatic test_mode_case(input real clock_period_ns, input bit by_enable, input string phase,
                                input real offset, input linear_mode_t mode);
    logic [3:0] expected;
    string signal;
    int slot;
    period = clock_period_ns;
    linear_mode = mode;
    case_failures = 0;
    signal = by_enable ? "EN" : "TEST";
    $sformat(where, "%0.0f MHz, %s rises %s %0.1f ns, %s", 1000.0 / period, signal, phase, offset,
             linear_name(mode));

    // Start from normal mode or power-down with the clock running
    GAIN = 4'b1010;
    EN   = by_enable ? 1'b0 : 1'b1;
    TEST = by_enable ? 1'b1 : 1'b0;
    start_linear();
    for (int k = 0; k < 3; k++)
      clock_period_checked(!by_enable, k, by_enable ? "power-down" : "normal mode");

    step_enable(by_enable, phase, offset);

    // Code k owns period k, wrapping after 15; LNALIN stays low whatever LINEAR does
    for (int k = 0; k < TestPeriods; k++) begin
      slot = k % 3;
      expected = k[3:0];
      TCLK = 1'b1;
      if (slot == 0) toggle_linear();
      #(period / 8);
      if (slot == 1) toggle_linear();
      #(period / 8) expect_outputs(expected, 1'b0, 1'b0, 1'b1, $sformatf("period %0d high", k));
      #(period / 4) TCLK = 1'b0;
      #(period / 8);
      if (slot == 2) toggle_linear();
      #(period / 8) expect_outputs(expected, 1'b0, 1'b0, 1'b1, $sformatf("period %0d low", k));
      #(period / 4);
    end

    // Leave test mode mid-count; the next case must restart from 0
    TCLK = 1'b1;
    #(period / 4);
    if (by_enable) begin
      EN = 1'b0;
      #0.05 expect_power_down("after EN falls");
    end else begin
      TEST = 1'b0;
      #0.05 expect_normal("after TEST falls");
    end
    toggle_linear();
    #0.05;
    if (by_enable) expect_power_down("LINEAR changed after EN fell");
    else expect_normal("LINEAR changed after TEST fell");
    #(period / 4 - 0.1) TCLK = 1'b0;
    #(period / 2);

    if (case_failures == 0) $display("case %s: ok", where);
    else $display("case %s: %0d mismatches", where, case_failures);
  endtask

  // Move between normal mode and power-down by EN with TEST low, the clock running.
  // Even steps leave normal mode on a rising edge and come back in the low half;
  // odd steps leave in the low half and come back on the next rising edge.
  task automatic enable_case(input linear_mode_t mode);
    bit on_edge;
    period = 20.0;
    linear_mode = mode;
    case_failures = 0;
    $sformat(where, "normal mode and power-down by EN, %s", linear_name(mode));
    GAIN = 4'b0110;
    TEST = 1'b0;
    EN   = 1'b1;
    start_linear();
    for (int k = 0; k < 3; k++) clock_period_checked(1'b1, k, "normal mode");
    for (int step = 0; step < 4; step++) begin
      on_edge = (step % 2 == 0);

      // High half
      TCLK = 1'b1;
      if (on_edge) EN = 1'b0;
      #0.05;
      if (on_edge) expect_power_down($sformatf("EN fell on the rising edge, step %0d", step));
      else expect_normal($sformatf("normal mode on the rising edge, step %0d", step));
      #(period / 4 - 0.05) toggle_linear();
      #0.05;
      if (on_edge) expect_power_down($sformatf("LINEAR changed in power-down, step %0d", step));
      else expect_normal($sformatf("LINEAR changed in normal mode, step %0d", step));
      #(period / 4 - 0.05) TCLK = 1'b0;

      // Low half
      #(period / 8) EN = on_edge;
      #0.05;
      if (on_edge) expect_normal($sformatf("EN rose in the low half, step %0d", step));
      else expect_power_down($sformatf("EN fell in the low half, step %0d", step));
      toggle_linear();
      #0.05;
      if (on_edge) expect_normal($sformatf("LINEAR changed in normal mode, step %0d", step));
      else expect_power_down($sformatf("LINEAR changed in power-down, step %0d", step));
      #(3 * period / 8 - 0.1);

      // Next rising edge
      TCLK = 1'b1;
      EN   = 1'b1;
      #0.05 expect_normal($sformatf("normal mode after the next rising edge, step %0d", step));
      #(period / 2 - 0.05) TCLK = 1'b0;
      #(period / 2);
      for (int k = 0; k < 2; k++)
        clock_period_checked(1'b1, k, $sformatf("normal mode after step %0d", step));
    end
    if (case_failures == 0) $display("case %s: ok", where);
    else $display("case %s: %0d mismatches", where, case_failures);
  endtask

  initial begin
    real periods[2];
    real offsets[$];
    string phases[2];
    linear_mode_t modes[3];

    // Reset from unknown inputs
    $display("reset test");
    where = "reset";
    #5;
    TCLK   = 1'b0;
    GAIN   = 4'd0;
    LINEAR = 1'b1;
    #5;
    EN   = 1'b0;
    TEST = 1'b0;
    #10 count_unknown("power-down");
    TEST = 1'b1;
    #10 count_unknown("power-down with TEST high");
    EN = 1'b1;
    #10 count_unknown("test mode before any clock edge");
    period = 20.0;
    repeat (2) clock_period();
    count_unknown("test mode after two clock periods");
    TEST = 1'b0;
    #10 count_unknown("normal mode");

    // Normal mode with the clock running, LINEAR low and high; LNALIN follows LINEAR
    EN   = 1'b1;
    TEST = 1'b0;
    for (int l = 0; l < 2; l++) begin
      case_failures = 0;
      $sformat(where, "normal mode, %s", linear_name(l ? LinearHigh : LinearLow));
      LINEAR = l[0];
      for (int g = 0; g < 16; g++) begin
        GAIN = g[3:0];
        clock_period();
        expect_normal($sformatf("GAIN %0d", g));
      end
      if (case_failures == 0) $display("case %s, 16 codes: ok", where);
      else $display("case %s, 16 codes: %0d mismatches", where, case_failures);
    end

    // Normal mode with LINEAR toggling in both clock phases; CODE stays GAIN
    case_failures = 0;
    linear_mode = LinearToggle;
    where = "normal mode, LINEAR toggling";
    for (int g = 0; g < 16; g++) begin
      GAIN = g[3:0];
      clock_period_checked(1'b1, g, $sformatf("GAIN %0d", g));
    end
    if (case_failures == 0) $display("case %s, 16 codes: ok", where);
    else $display("case %s, 16 codes: %0d mismatches", where, case_failures);

    // Power-down, TEST low and high, LINEAR low, high and toggling; LNALIN stays low
    modes = '{LinearLow, LinearHigh, LinearToggle};
    EN = 1'b0;
    foreach (modes[m]) begin
      case_failures = 0;
      linear_mode = modes[m];
      $sformat(where, "power-down, %s", linear_name(modes[m]));
      start_linear();
      for (int t = 0; t < 2; t++) begin
        TEST = t[0];
        for (int g = 0; g < 16; g++) begin
          GAIN = g[3:0];
          clock_period_checked(1'b0, g, $sformatf("TEST %0d GAIN %0d", t, g));
        end
      end
      if (case_failures == 0) $display("case %s: ok", where);
      else $display("case %s: %0d mismatches", where, case_failures);
    end

    // Normal mode to power-down and back by EN
    foreach (modes[m]) enable_case(modes[m]);

    // Test-mode entry at 1 MHz and 50 MHz, both clock phases, by TEST and by EN, with each LINEAR mode
    periods = '{1000.0, 20.0};
    phases  = '{"low", "high"};
    foreach (periods[p]) begin
      offsets = '{0.1, 5.0, 9.9};
      if (periods[p] / 4 > 9.9) begin
        offsets.push_back(periods[p] / 4);
        offsets.push_back(periods[p] / 2 - 0.1);
      end
      foreach (modes[m])
        for (int by_enable = 0; by_enable < 2; by_enable++) begin
          foreach (phases[h])
            foreach (offsets[o])
              test_mode_case(periods[p], by_enable[0], phases[h], offsets[o], modes[m]);
          test_mode_case(periods[p], by_enable[0], "idle_low", 0.0, modes[m]);
          test_mode_case(periods[p], by_enable[0], "idle_high", 0.0, modes[m]);
        end
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
