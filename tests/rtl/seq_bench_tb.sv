// Wake sequencer self-checking testbench

`timescale 1ns / 1ns

module sequencer_case #(
    parameter int N_SETTLE = 16,
    parameter int SEED = 1
);

  localparam int Period = 1000;
  localparam int FrameHigh = 400_000;
  localparam int FrameLow = 600_000;
  localparam int Frames = 8;
  localparam int RandomSegments = 2500;
  localparam int PhaseTimeout = 2000;

  localparam logic [2:0] RunCode = 3'b000;
  localparam logic [2:0] HoldCode = 3'b001;
  localparam logic [2:0] IsolateCode = 3'b011;
  localparam logic [2:0] AsleepCode = 3'b111;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic sleep, isolate, hold;
  int seed = SEED;
  bit done = 1'b0;

  always #(Period / 2) clk = ~clk;

  wake_sequencer #(
      .N_SETTLE(N_SETTLE)
  ) dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (enable),
      .sleep  (sleep),
      .isolate(isolate),
      .hold   (hold)
  );

  channel_model #(
      .N_SETTLE(N_SETTLE)
  ) model (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (enable),
      .sleep  (sleep),
      .isolate(isolate),
      .hold   (hold)
  );

  function automatic int draw(input int low, input int high);
    return low + int'($urandom(seed) % (high - low + 1));
  endfunction

  // Move to a random point of the next clock, clear of both edges
  task automatic next_offset();
    int offset;
    @(posedge clk);
    offset = draw(1, Period - 2);
    if (offset == Period / 2) offset++;
    #(offset);
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_enable(input logic value);
    next_offset();
    enable = value;
  endtask

  // Change enable within the current clock; call at a falling edge (after wait_code)
  task automatic set_enable_here(input logic value);
    #(draw(1, Period / 2 - 1));
    enable = value;
  endtask

  task automatic wait_code(input logic [2:0] code);
    int clocks = 0;
    do begin
      @(negedge clk);
      clocks++;
    end while ({sleep, isolate, hold} != code && clocks < PhaseTimeout);
    if ({sleep, isolate, hold} != code)
      model.fail($sformatf("stimulus waited %0d clocks for sleep %b isolate %b hold %b", clocks,
                           code[2], code[1], code[0]));
  endtask

  // Park the channel asleep or running with enable steady
  // The outputs can already show the wanted code while an earlier enable level is still in
  // the two-flop synchroniser (say after a reset released with enable low), so let the new
  // level through the synchroniser and one state update before looking for the code.
  task automatic go_asleep();
    set_enable(1'b0);
    wait_clocks(3);
    wait_code(AsleepCode);
    wait_clocks(3);
  endtask

  task automatic go_running();
    set_enable(1'b1);
    wait_clocks(3);
    wait_code(RunCode);
    wait_clocks(3);
  endtask

  task automatic clear_edges();
    if ($time % (Period / 2) == 0) #1;
  endtask

  task automatic pulse_enable(input int width);
    next_offset();
    enable = ~enable;
    #(width);
    clear_edges();
    enable = ~enable;
  endtask

  task automatic pulse_reset(input int clocks, input logic level, input bit here = 1'b0);
    // here: assert reset within the current clock (call at a falling edge, after wait_code),
    // so that it lands in a phase that lasts one clock
    if (here) #(draw(1, Period / 2 - 1));
    else next_offset();
    rst_n = 1'b0;
    wait_clocks(clocks);
    next_offset();
    enable = level;
    next_offset();
    rst_n = 1'b1;
  endtask

  initial begin
    // Release reset with enable low
    #(3 * Period + 300);
    rst_n = 1'b1;
    wait_code(AsleepCode);

    // Run frames at the real timing
    $display("seq_bench: N_SETTLE=%0d: %0d frames of 1 ms, enable high 400 us", N_SETTLE, Frames);
    @(posedge clk);
    #(300);
    repeat (Frames) begin
      enable = 1'b1;
      #(FrameHigh);
      enable = 1'b0;
      #(FrameLow);
    end

    // Drop enable at every clock of settle
    $display("seq_bench: N_SETTLE=%0d: enable falling in settle", N_SETTLE);
    for (int clocks = 0; clocks <= N_SETTLE + 1; clocks++) begin
      go_asleep();
      set_enable(1'b1);
      wait_code(IsolateCode);
      wait_clocks(clocks);
      set_enable(1'b0);
      wait_code(AsleepCode);
    end

    // Raise enable again during the descent
    $display("seq_bench: N_SETTLE=%0d: enable rising during the descent", N_SETTLE);
    for (int clocks = 0; clocks <= 5; clocks++) begin
      go_running();
      set_enable(1'b0);
      wait_clocks(clocks);
      set_enable(1'b1);
      wait_code(RunCode);
    end
    go_running();
    set_enable(1'b0);
    wait_code(HoldCode);
    set_enable_here(1'b1);
    wait_code(RunCode);
    go_running();
    set_enable(1'b0);
    wait_code(HoldCode);
    wait_code(IsolateCode);
    set_enable_here(1'b1);
    wait_code(RunCode);

    // Glitch enable in run, asleep and settle
    $display("seq_bench: N_SETTLE=%0d: enable glitches", N_SETTLE);
    repeat (8) begin
      go_running();
      pulse_enable(draw(20, Period - 20));
      wait_clocks(10);
      go_asleep();
      pulse_enable(draw(20, Period - 20));
      wait_clocks(10);
      go_asleep();
      set_enable(1'b1);
      wait_code(IsolateCode);
      wait_clocks(draw(0, N_SETTLE - 1));
      pulse_enable(draw(20, Period - 20));
      wait_code(RunCode);
    end

    // Reset in every phase
    $display("seq_bench: N_SETTLE=%0d: reset in every phase", N_SETTLE);
    for (int release_level = 0; release_level <= 1; release_level++) begin
      go_running();
      pulse_reset(draw(1, 3), 1'(release_level));
      go_running();
      set_enable(1'b0);
      wait_code(HoldCode);
      pulse_reset(draw(1, 3), 1'(release_level), 1'b1);
      go_running();
      set_enable(1'b0);
      wait_code(HoldCode);
      wait_code(IsolateCode);
      pulse_reset(draw(1, 3), 1'(release_level), 1'b1);
      go_asleep();
      pulse_reset(draw(1, 3), 1'(release_level));
      go_asleep();
      set_enable(1'b1);
      wait_code(IsolateCode);
      wait_clocks(draw(0, N_SETTLE - 2));
      pulse_reset(draw(1, 3), 1'(release_level));
    end

    // Drive random enable patterns
    $display("seq_bench: N_SETTLE=%0d: %0d random enable segments", N_SETTLE, RandomSegments);
    repeat (RandomSegments) begin
      int kind;
      kind = draw(0, 99);
      if (kind < 2) begin
        pulse_reset(draw(1, 3), 1'(draw(0, 1)));
      end else if (kind < 40) begin
        pulse_enable(draw(20, 3 * Period));
      end else begin
        enable = ~enable;
        if (kind < 75) #(draw(Period, (N_SETTLE + 6) * Period));
        else #(draw(20 * Period, 600 * Period));
        clear_edges();
      end
    end

    // Finish asleep
    go_asleep();
    done = 1'b1;
  end

endmodule

module seq_bench_tb;

  int failures;

  sequencer_case #(
      .N_SETTLE(16),
      .SEED(16)
  ) settle16 ();

  sequencer_case #(
      .N_SETTLE(11),
      .SEED(11)
  ) settle11 ();

  // Stop with no count if the stimulus never finishes (a normal run ends near 0.23 s)
  localparam realtime Watchdog = 2.0e9;

  initial begin
    #(Watchdog);
    $display("seq_bench: ERROR stimulus still running after %0.1f ms of simulated time", Watchdog / 1.0e6);
    $fatal(1, "seq_bench: watchdog");
  end

  initial begin
    $display("seq_bench: N_SETTLE 16 and 11, 1 MHz clock");
    wait (settle16.done && settle11.done);

    settle16.model.summarize();
    settle11.model.summarize();
    failures = settle16.model.failures + settle11.model.failures;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
