// Sequencer bench

`timescale 1ns / 1ps

module sequencer_tb;

  logic       EN;
  logic       TEST;
  logic       TCLK;
  logic [3:0] GAIN;
  wire  [3:0] CODE;
  wire        LNAON;
  wire        TESTON;

  int   failures = 0;
  int   unknown_outputs = 0;
  int   case_failures;
  int   reports = 0;
  real  period;
  string where;

  localparam int MaxReports = 40;
  localparam int TestPeriods = 19;

  sequencer dut (
      .EN    (EN),
      .TEST  (TEST),
      .TCLK  (TCLK),
      .GAIN  (GAIN),
      .CODE  (CODE),
      .LNAON (LNAON),
      .TESTON(TESTON)
  );

  // Compare all outputs
  task automatic expect_outputs(input logic [3:0] code, input logic lnaon, input logic teston,
                                input string moment);
    if (CODE !== code || LNAON !== lnaon || TESTON !== teston) begin
      failures++;
      case_failures++;
      if (reports < MaxReports) begin
        reports++;
        $display("  mismatch at %0.3f ns, %s, %s: CODE %b LNAON %b TESTON %b, expected %b %b %b",
                 $realtime, where, moment, CODE, LNAON, TESTON, code, lnaon, teston);
      end
    end
  endtask

  // Count unknown output bits
  task automatic count_unknown(input string moment);
    int found;
    found = 0;
    foreach (CODE[i]) if ($isunknown(CODE[i])) found++;
    if ($isunknown(LNAON)) found++;
    if ($isunknown(TESTON)) found++;
    unknown_outputs += found;
    $display("  reset test, %s: %0d unknown output bits", moment, found);
  endtask

  // Drive one full TCLK period from its rising edge
  task automatic clock_period;
    TCLK = 1'b1;
    #(period / 2);
    TCLK = 1'b0;
    #(period / 2);
  endtask

  // Raise TEST or EN at a chosen point of the clock
  // phase: "low" = offset after a falling edge, "high" = offset after a rising edge,
  // "idle_low" and "idle_high" = clock stopped at that level for three periods around the step.
  task automatic step_enable(input bit by_enable, input string phase, input real offset);
    if (phase == "low") begin
      TCLK = 1'b1;
      #(period / 2);
      TCLK = 1'b0;
      #(offset);
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #0.05 expect_outputs(4'd0, 1'b0, 1'b1, "before the first full period");
      #(period / 2 - offset - 0.05);
    end else if (phase == "high") begin
      TCLK = 1'b1;
      #(offset);
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #0.05 expect_outputs(4'd0, 1'b0, 1'b1, "before the first full period");
      #(period / 2 - offset - 0.05);
      TCLK = 1'b0;
      #(period / 2);
    end else if (phase == "idle_low") begin
      TCLK = 1'b0;
      #(1.5 * period);
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #(1.5 * period);
      expect_outputs(4'd0, 1'b0, 1'b1, "clock idle low");
    end else if (phase == "idle_high") begin
      TCLK = 1'b1;
      #(1.5 * period);
      if (by_enable) EN = 1'b1;
      else TEST = 1'b1;
      #(1.5 * period);
      expect_outputs(4'd0, 1'b0, 1'b1, "clock idle high");
      TCLK = 1'b0;
      #(period / 2);
    end else $fatal(1, "unknown phase %s", phase);
  endtask

  // Run one test-mode entry and check the code in both halves of each period
  task automatic test_mode_case(input real clock_period_ns, input bit by_enable, input string phase,
                                input real offset);
    logic [3:0] expected;
    string signal;
    period = clock_period_ns;
    case_failures = 0;
    signal = by_enable ? "EN" : "TEST";
    $sformat(where, "%0.0f MHz, %s rises %s %0.1f ns", 1000.0 / period, signal, phase, offset);

    // Start from normal mode or power-down with the clock running
    GAIN = 4'b1010;
    EN   = by_enable ? 1'b0 : 1'b1;
    TEST = by_enable ? 1'b1 : 1'b0;
    repeat (3) clock_period();
    if (by_enable) expect_outputs(4'd0, 1'b0, 1'b0, "power-down");
    else expect_outputs(GAIN, 1'b1, 1'b0, "normal mode");

    step_enable(by_enable, phase, offset);

    // Code k owns period k, wrapping after 15
    for (int k = 0; k < TestPeriods; k++) begin
      expected = k[3:0];
      TCLK = 1'b1;
      #(period / 4) expect_outputs(expected, 1'b0, 1'b1, $sformatf("period %0d high", k));
      #(period / 4) TCLK = 1'b0;
      #(period / 4) expect_outputs(expected, 1'b0, 1'b1, $sformatf("period %0d low", k));
      #(period / 4);
    end

    // Leave test mode mid-count; the next case must restart from 0
    TCLK = 1'b1;
    #(period / 4);
    if (by_enable) begin
      EN = 1'b0;
      #0.05 expect_outputs(4'd0, 1'b0, 1'b0, "after EN falls");
    end else begin
      TEST = 1'b0;
      #0.05 expect_outputs(GAIN, 1'b1, 1'b0, "after TEST falls");
    end
    #(period / 4 - 0.05) TCLK = 1'b0;
    #(period / 2);

    if (case_failures == 0) $display("case %s: ok", where);
    else $display("case %s: %0d mismatches", where, case_failures);
  endtask

  initial begin
    real periods[2];
    real offsets[$];
    string phases[2];

    // Reset from unknown inputs
    $display("reset test");
    where = "reset";
    #5;
    TCLK = 1'b0;
    GAIN = 4'd0;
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

    // Normal mode with the clock running
    where = "normal mode";
    case_failures = 0;
    EN   = 1'b1;
    TEST = 1'b0;
    for (int g = 0; g < 16; g++) begin
      GAIN = g[3:0];
      clock_period();
      expect_outputs(g[3:0], 1'b1, 1'b0, $sformatf("GAIN %0d", g));
    end
    if (case_failures == 0) $display("case normal mode, 16 codes: ok");
    else $display("case normal mode, 16 codes: %0d mismatches", case_failures);

    // Power-down, TEST low and high
    where = "power-down";
    case_failures = 0;
    EN = 1'b0;
    for (int t = 0; t < 2; t++) begin
      TEST = t[0];
      for (int g = 0; g < 16; g++) begin
        GAIN = g[3:0];
        clock_period();
        expect_outputs(4'd0, 1'b0, 1'b0, $sformatf("TEST %0d GAIN %0d", t, g));
      end
    end
    if (case_failures == 0) $display("case power-down: ok");
    else $display("case power-down: %0d mismatches", case_failures);

    // Test-mode entry at 1 MHz and 50 MHz, both clock phases, by TEST and by EN
    periods = '{1000.0, 20.0};
    phases  = '{"low", "high"};
    foreach (periods[p]) begin
      offsets = '{0.1, 5.0, 9.9};
      if (periods[p] / 4 > 9.9) begin
        offsets.push_back(periods[p] / 4);
        offsets.push_back(periods[p] / 2 - 0.1);
      end
      for (int by_enable = 0; by_enable < 2; by_enable++) begin
        foreach (phases[h])
          foreach (offsets[o]) test_mode_case(periods[p], by_enable[0], phases[h], offsets[o]);
        test_mode_case(periods[p], by_enable[0], "idle_low", 0.0);
        test_mode_case(periods[p], by_enable[0], "idle_high", 0.0);
      end
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
