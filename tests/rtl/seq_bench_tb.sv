// Wake sequencer self-checking testbench

`timescale 1ns / 1ns

module sequencer_case #(
    parameter int N_SETTLE = 16,
    parameter int N_WINDOW = 333,
    parameter int N_HANDOVER = 1024,
    parameter int SEED = 1
);

  localparam int Period = 1000;
  localparam int FrameHigh = 400_000;
  localparam int FrameLow = 600_000;
  localparam int Frames = 8;
  localparam int ResetFrames = 4;
  localparam int HeldFrames = 3;
  localparam int RandomSegments = 2500;
  localparam int PhaseTimeout = (N_HANDOVER + 100 > 2000) ? N_HANDOVER + 100 : 2000;
  localparam int WakeClocks = N_SETTLE + 2 + N_WINDOW;
  localparam int WaitSpan = (N_HANDOVER > 100) ? 50 : N_HANDOVER / 2;
  localparam int LongAwake = N_SETTLE + N_WINDOW + 20;
  localparam int LongLevel = (2 * (N_SETTLE + N_WINDOW + 2) > 600) ? 2 * (N_SETTLE + N_WINDOW + 2) : 600;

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
  int reset_frames = 0;
  int handover_frames = 0;

  always #(Period / 2) clk = ~clk;

  wake_sequencer #(
      .N_SETTLE(N_SETTLE),
      .N_WINDOW(N_WINDOW),
      .N_HANDOVER(N_HANDOVER)
  ) dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (enable),
      .sleep  (sleep),
      .isolate(isolate),
      .hold   (hold)
  );

  channel_model #(
      .N_SETTLE(N_SETTLE),
      .N_WINDOW(N_WINDOW),
      .N_HANDOVER(N_HANDOVER),
      .CLOCK_PERIOD(Period)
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

  task automatic expect_code(input logic [2:0] code, input string where);
    if ({sleep, isolate, hold} !== code)
      model.fail($sformatf("%s: saw sleep %b isolate %b hold %b, expected sleep %b isolate %b hold %b",
                           where, sleep, isolate, hold, code[2], code[1], code[0]));
  endtask

  // Park the channel asleep with enable low
  // The outputs can already show the wanted code while an earlier enable level is still in
  // the two-flop synchroniser (say after a reset released with enable low), so let the new
  // level through the synchroniser and one state update before looking for the code.
  task automatic go_asleep();
    set_enable(1'b0);
    wait_clocks(3);
    wait_code(AsleepCode);
    wait_clocks(3);
  endtask

  // Start a window from a sleep with enable low, and stop a few clocks into it
  task automatic go_window();
    go_asleep();
    set_enable(1'b1);
    wait_code(RunCode);
    wait_clocks(2);
  endtask

  task automatic fall_in_window(input int clocks);
    go_asleep();
    set_enable(1'b1);
    wait_code(RunCode);
    wait_clocks(clocks);
    set_enable(1'b0);
    wait_code(AsleepCode);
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

  // Run one frame from a point clear of the clock edges
  // The window must end WakeClocks after the first high sample whether the channel was asleep
  // or waiting after reset, and the channel must sleep well before enable falls.
  task automatic run_frame(input string where);
    enable = 1'b1;
    #(WakeClocks * Period);
    expect_code(RunCode, {"window end of ", where});
    #(Period);
    expect_code(HoldCode, {"hold in ", where});
    #(2 * Period);
    expect_code(AsleepCode, {"sleep in ", where});
    #(FrameHigh - (WakeClocks + 3) * Period);
    enable = 1'b0;
    #(FrameLow);
  endtask

  // Bring the channel out of reset with enable high, then drop enable so that it waits
  // Enable is through the synchroniser when this returns, on the first clock of the wait.
  task automatic go_waiting();
    pulse_reset(draw(1, 3), 1'b1);
    wait_clocks(draw(2, 20));
    set_enable(1'b0);
    wait_clocks(3);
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
    string name;
    name = $sformatf("seq_bench: N_SETTLE=%0d N_WINDOW=%0d N_HANDOVER=%0d:", N_SETTLE, N_WINDOW,
                     N_HANDOVER);

    // Release reset with enable low, and let the wait time out
    #(3 * Period + 300);
    rst_n = 1'b1;
    wait_code(AsleepCode);

    // Run frames at the real timing
    $display("%s %0d frames of 1 ms, enable high 400 us", name, Frames);
    @(posedge clk);
    #(300);
    repeat (Frames) run_frame("a frame");

    // Reset partway into a frame with enable high, then run frames
    // The awake state ends as enable falls 400 us into the frame, and the first window must
    // end at the same point of its frame as every later one.
    $display("%s %0d resets with enable high, each followed by %0d frames", name, ResetFrames,
             Frames / 2);
    repeat (ResetFrames) begin
      int delay, first_ends;
      delay = draw(1, 300) * Period;
      enable = 1'b1;
      #(delay);
      rst_n = 1'b0;
      #(3 * Period);
      rst_n = 1'b1;
      #(FrameHigh - delay - 3 * Period);
      enable = 1'b0;
      #(FrameLow);
      first_ends = model.clean_first_ends;
      run_frame("the first frame after reset");
      reset_frames++;
      if (model.clean_first_ends > first_ends) handover_frames++;
      repeat (Frames / 2 - 1) run_frame("a frame after reset");
    end

    // Hold enable high across several frames
    $display("%s enable held high for %0d frames, twice", name, HeldFrames);
    repeat (2) begin
      enable = 1'b1;
      #(HeldFrames * (FrameHigh + FrameLow) + FrameHigh - Period);
      expect_code(AsleepCode, "end of a long enable pulse");
      #(Period);
      enable = 1'b0;
      #(FrameLow);
    end

    // Drop enable at every clock of settle
    $display("%s enable falling in settle", name);
    for (int clocks = 0; clocks <= N_SETTLE + 1; clocks++) begin
      go_asleep();
      set_enable(1'b1);
      wait_code(IsolateCode);
      wait_clocks(clocks);
      set_enable(1'b0);
      wait_code(AsleepCode);
    end

    // Drop enable near both ends of the window and inside it
    $display("%s enable falling in the window", name);
    for (int clocks = 0; clocks < 6; clocks++) fall_in_window(clocks);
    repeat (6) fall_in_window(draw(6, N_WINDOW - 7));
    for (int clocks = N_WINDOW - 6; clocks <= N_WINDOW; clocks++) fall_in_window(clocks);

    // Drop enable in hold and isolate after a full window, then raise it for a new window
    $display("%s enable falling in hold and isolate after a full window", name);
    repeat (3) begin
      go_window();
      wait_code(HoldCode);
      set_enable_here(1'b0);
      wait_code(AsleepCode);
      set_enable(1'b1);
      wait_code(RunCode);
      wait_code(HoldCode);
      wait_code(IsolateCode);
      set_enable_here(1'b0);
      wait_code(AsleepCode);
      set_enable(1'b1);
      wait_code(RunCode);
    end

    // Raise enable again during the descent
    $display("%s enable rising during the descent", name);
    for (int clocks = 0; clocks <= 5; clocks++) begin
      go_window();
      set_enable(1'b0);
      wait_clocks(clocks);
      set_enable(1'b1);
      wait_code(RunCode);
    end
    go_window();
    set_enable(1'b0);
    wait_code(HoldCode);
    set_enable_here(1'b1);
    wait_code(RunCode);
    go_window();
    set_enable(1'b0);
    wait_code(HoldCode);
    wait_code(IsolateCode);
    set_enable_here(1'b1);
    wait_code(RunCode);

    // Glitch enable in the window, asleep and settle
    $display("%s enable glitches", name);
    repeat (8) begin
      go_window();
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

    // Pulse enable for one to two clocks
    // A low pulse this long is always sampled, so it ends the window and arms a new one.
    $display("%s enable pulses of one to two clocks", name);
    repeat (8) begin
      go_asleep();
      pulse_enable(draw(Period + 20, 2 * Period - 20));
      wait_clocks(N_SETTLE + 6);
      go_window();
      pulse_enable(draw(Period + 20, 2 * Period - 20));
      wait_code(HoldCode);
      wait_code(RunCode);
      wait_code(AsleepCode);
      pulse_enable(draw(20, 2 * Period - 20));
      wait_clocks(N_SETTLE + 8);
    end

    // Reset in every phase
    $display("%s reset in every phase", name);
    for (int release_level = 0; release_level <= 1; release_level++) begin
      go_window();
      pulse_reset(draw(1, 3), 1'(release_level));
      go_window();
      set_enable(1'b0);
      wait_code(HoldCode);
      pulse_reset(draw(1, 3), 1'(release_level), 1'b1);
      go_window();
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

    // Raise enable after short, random and near time-out waits
    // A wait of N_HANDOVER - 4 clocks here puts the first high sample on the last clock of
    // the wait, where the rise must win.
    $display("%s enable rising after a wait", name);
    for (int clocks = 0; clocks <= 2; clocks++) begin
      go_waiting();
      wait_clocks(clocks);
      set_enable(1'b1);
      wait_code(HoldCode);
    end
    repeat (3) begin
      go_waiting();
      wait_clocks(draw(3, N_HANDOVER - 5));
      set_enable(1'b1);
      wait_code(HoldCode);
    end
    for (int clocks = N_HANDOVER - 6; clocks <= N_HANDOVER + 1; clocks++) begin
      go_waiting();
      wait_clocks(clocks);
      set_enable(1'b1);
      wait_code(HoldCode);
    end

    // Drop enable at every clock of the count after reset and near both ends of the window
    $display("%s enable falling while counting and in the first window", name);
    for (int clocks = 0; clocks <= N_SETTLE + 3; clocks++) begin
      go_waiting();
      set_enable(1'b1);
      wait_clocks(clocks);
      set_enable(1'b0);
      wait_code(AsleepCode);
    end
    for (int step = 0; step < 9; step++) begin
      int clocks;
      if (step < 3) clocks = N_SETTLE + 3 + step;
      else if (step < 6) clocks = N_SETTLE + draw(6, N_WINDOW - 4);
      else clocks = N_SETTLE + N_WINDOW - 9 + step;
      go_waiting();
      set_enable(1'b1);
      wait_clocks(clocks);
      set_enable(1'b0);
      wait_code(AsleepCode);
    end

    // Pulse enable high for under two clocks while waiting
    $display("%s short enable pulses while waiting", name);
    repeat (8) begin
      go_waiting();
      wait_clocks(draw(0, WaitSpan));
      pulse_enable(draw(20, 2 * Period - 20));
      wait_code(AsleepCode);
    end

    // Reset while waiting and while counting
    $display("%s reset while waiting and while counting", name);
    for (int release_level = 0; release_level <= 1; release_level++) begin
      go_waiting();
      wait_clocks(draw(0, WaitSpan));
      pulse_reset(draw(1, 3), 1'(release_level));
      go_waiting();
      set_enable(1'b1);
      wait_clocks(draw(3, N_SETTLE));
      pulse_reset(draw(1, 3), 1'(release_level));
    end

    // Keep the channel awake after a reset released with enable high
    $display("%s reset released with enable high", name);
    repeat (2) begin
      go_window();
      pulse_reset(draw(1, 3), 1'b1);
      wait_clocks(LongAwake);
      expect_code(RunCode, "awake after reset, enable high");
      pulse_reset(draw(1, 3), 1'b1);
      wait_clocks(LongAwake);
      expect_code(RunCode, "awake after a second reset, enable high");
      set_enable(1'b0);
      wait_code(HoldCode);
      wait_code(AsleepCode);
    end

    // Drive random enable patterns
    $display("%s %0d random enable segments", name, RandomSegments);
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
        else #(draw(20 * Period, LongLevel * Period));
        clear_edges();
      end
    end

    // Finish asleep
    go_asleep();
    $display("%s stimulus done at %0.1f ms", name, $realtime / 1.0e6);
    done = 1'b1;
  end

  task automatic summarize();
    string name;
    name = $sformatf("seq_bench: N_SETTLE=%0d N_WINDOW=%0d N_HANDOVER=%0d:", N_SETTLE, N_WINDOW,
                     N_HANDOVER);
    $display("%s %0d first frames after reset at the real timing, %0d of them handed over", name,
             reset_frames, handover_frames);
    if (reset_frames == 0) model.fail("no frame after reset at the real timing");
    if (N_HANDOVER * Period > FrameLow && handover_frames == 0)
      model.fail("no frame after reset handed over at the real timing");
    model.summarize();
  endtask

endmodule

module seq_bench_tb;

  int failures;

  sequencer_case #(
      .N_SETTLE(16),
      .N_WINDOW(333),
      .N_HANDOVER(1024),
      .SEED(16)
  ) settle16 ();

  sequencer_case #(
      .N_SETTLE(11),
      .N_WINDOW(333),
      .N_HANDOVER(1024),
      .SEED(11)
  ) settle11 ();

  // Short window and wait, so that the random segments cross many window ends and time-outs
  sequencer_case #(
      .N_SETTLE(16),
      .N_WINDOW(20),
      .N_HANDOVER(40),
      .SEED(20)
  ) window20 ();

  // Stop with no count if the stimulus never finishes (a normal run ends near 0.4 s)
  localparam realtime Watchdog = 2.0e9;

  initial begin
    #(Watchdog);
    $display("seq_bench: ERROR stimulus still running after %0.1f ms of simulated time", Watchdog / 1.0e6);
    $fatal(1, "seq_bench: watchdog");
  end

  initial begin
    $display("seq_bench: N_SETTLE 16 and 11 with N_WINDOW 333 and N_HANDOVER 1024, N_SETTLE 16 with N_WINDOW 20 and N_HANDOVER 40, 1 MHz clock");
    wait (settle16.done && settle11.done && window20.done);

    settle16.summarize();
    settle11.summarize();
    window20.summarize();
    failures = settle16.model.failures + settle11.model.failures + window20.model.failures;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
