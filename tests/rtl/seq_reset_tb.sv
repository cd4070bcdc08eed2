// Wake sequencer reset test

`timescale 1ns / 1ns

module seq_reset_tb;

  localparam int Cases = 6;
  localparam int ClockHalf = 500;

  // Give each case its own sequencer, so that every one starts from unknown flops
  logic [Cases-1:0] clk;
  logic [Cases-1:0] enable;
  logic rst_n = 1'b1;
  logic [Cases-1:0] sleep, isolate, hold;
  logic running_clock = 1'b0;
  bit skip_reset;
  int unknown_outputs;

  // Two more sequencers, released with enable high on the running clock
  // reset_awake_failures counts the clocks at which either one showed another code than
  // expected: awake until enable falls, still awake until enable rises again or N_HANDOVER
  // clocks pass, a first window that ends N_SETTLE + 2 + N_WINDOW clocks after the first
  // high sample, and a descent through hold and isolate after the window or the time-out.
  localparam int Settle = 16;
  localparam int Window = 333;
  localparam int Handover = 1024;
  localparam int AwakeClocks = Settle + Window + 20;
  localparam int LowClocks = 600;
  localparam int WakeClocks = Settle + 2 + Window;
  logic awake_enable = 1'b1;
  logic awake_sleep, awake_isolate, awake_hold;
  logic timeout_enable = 1'b1;
  logic timeout_sleep, timeout_isolate, timeout_hold;
  int reset_awake_failures = 0;

  for (genvar i = 0; i < Cases; i++) begin : g_case
    wake_sequencer dut (
        .clk    (clk[i]),
        .rst_n  (rst_n),
        .enable (enable[i]),
        .sleep  (sleep[i]),
        .isolate(isolate[i]),
        .hold   (hold[i])
    );
  end

  wake_sequencer #(
      .N_SETTLE(Settle),
      .N_WINDOW(Window),
      .N_HANDOVER(Handover)
  ) awake_dut (
      .clk    (running_clock),
      .rst_n  (rst_n),
      .enable (awake_enable),
      .sleep  (awake_sleep),
      .isolate(awake_isolate),
      .hold   (awake_hold)
  );

  wake_sequencer #(
      .N_SETTLE(Settle),
      .N_WINDOW(Window),
      .N_HANDOVER(Handover)
  ) timeout_dut (
      .clk    (running_clock),
      .rst_n  (rst_n),
      .enable (timeout_enable),
      .sleep  (timeout_sleep),
      .isolate(timeout_isolate),
      .hold   (timeout_hold)
  );

  // Case i holds enable at i % 2 and the clock low, high or running for i / 2 = 0, 1, 2
  always #ClockHalf running_clock = ~running_clock;

  always_comb begin
    for (int i = 0; i < Cases; i++) begin
      enable[i] = 1'(i % 2);
      case (i / 2)
        0: clk[i] = 1'b0;
        1: clk[i] = 1'b1;
        default: clk[i] = running_clock;
      endcase
    end
  end

  function automatic int count_unknown(input logic [Cases-1:0] value);
    int count = 0;
    for (int i = 0; i < Cases; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  task automatic expect_code(input logic [2:0] seen, input logic [2:0] code, input string where);
    if (seen !== code) begin
      reset_awake_failures++;
      $display("seq_reset: FAIL at %0.3f us, %s: sleep %b isolate %b hold %b, expected sleep %b isolate %b hold %b",
               $realtime / 1000.0, where, seen[2], seen[1], seen[0], code[2], code[1], code[0]);
    end
  endtask

  task automatic expect_awake_code(input logic [2:0] code, input string where);
    expect_code({awake_sleep, awake_isolate, awake_hold}, code, where);
  endtask

  task automatic expect_timeout_code(input logic [2:0] code, input string where);
    expect_code({timeout_sleep, timeout_isolate, timeout_hold}, code, where);
  endtask

  function automatic string clock_name(input int i);
    case (i / 2)
      0: return "low";
      1: return "high";
      default: return "running";
    endcase
  endfunction

  initial begin
    skip_reset = $test$plusargs("skip_reset");
    $display("seq_reset: %0d cases, reset %s", Cases, skip_reset ? "skipped" : "applied");

    // Pulse reset low for three clock periods
    #(3 * ClockHalf);
    if (!skip_reset) rst_n = 1'b0;
    #(6 * ClockHalf);
    for (int i = 0; i < Cases; i++)
      $display("seq_reset: in reset, enable %0d clock %-7s sleep %b isolate %b hold %b",
               enable[i], clock_name(i), sleep[i], isolate[i], hold[i]);
    rst_n = 1'b1;

    // Count unknown outputs just after release
    #1;
    unknown_outputs = count_unknown(sleep) + count_unknown(isolate) + count_unknown(hold);
    for (int i = 0; i < Cases; i++)
      $display("seq_reset: released, enable %0d clock %-7s sleep %b isolate %b hold %b",
               enable[i], clock_name(i), sleep[i], isolate[i], hold[i]);

    // Stay awake with enable high for longer than a settle and a window
    $display("seq_reset: reset released with enable high, N_SETTLE %0d N_WINDOW %0d, checking %0d clocks",
             Settle, Window, AwakeClocks);
    repeat (AwakeClocks) begin
      @(negedge running_clock);
      expect_awake_code(3'b000, "awake after reset, enable high");
      expect_timeout_code(3'b000, "awake after reset, enable high");
    end

    // Drop enable for LowClocks and expect the channel to stay awake
    @(negedge running_clock);
    #(ClockHalf / 2);
    awake_enable = 1'b0;
    $display("seq_reset: enable dropped at %0.3f us, raised again after %0d clocks",
             $realtime / 1000.0, LowClocks);
    repeat (LowClocks) begin
      @(negedge running_clock);
      expect_awake_code(3'b000, "awake while waiting for enable");
    end

    // Raise enable, then expect the first window to end as a later one would
    #(ClockHalf / 2);
    awake_enable = 1'b1;
    for (int clocks = 1; clocks <= WakeClocks + 6; clocks++) begin
      @(negedge running_clock);
      if (clocks <= WakeClocks) expect_awake_code(3'b000, "awake until the first window ends");
      else if (clocks == WakeClocks + 1) expect_awake_code(3'b001, "hold after the first window");
      else if (clocks == WakeClocks + 2) expect_awake_code(3'b011, "isolate after hold");
      else expect_awake_code(3'b111, "asleep after isolate");
    end

    // Drop enable on the other sequencer for good, and expect the descent after the time-out
    #(ClockHalf / 2);
    timeout_enable = 1'b0;
    $display("seq_reset: enable dropped for good at %0.3f us, N_HANDOVER %0d", $realtime / 1000.0,
             Handover);
    for (int clocks = 1; clocks <= Handover + 8; clocks++) begin
      @(negedge running_clock);
      if (clocks <= Handover + 2) expect_timeout_code(3'b000, "awake while waiting for enable");
      else if (clocks == Handover + 3) expect_timeout_code(3'b001, "hold after the time-out");
      else if (clocks == Handover + 4) expect_timeout_code(3'b011, "isolate after hold");
      else expect_timeout_code(3'b111, "asleep after isolate");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_awake_failures = %0d", reset_awake_failures);
    $finish;
  end

endmodule
