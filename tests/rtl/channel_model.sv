// Channel state model for the sequencer bench

`timescale 1ns / 1ns

module channel_model #(
    parameter int N_SETTLE = 16,
    parameter int N_WINDOW = 333,
    parameter int N_HANDOVER = 1024,
    parameter realtime CLOCK_PERIOD = 1000
) (
    input logic clk,
    input logic rst_n,
    input logic enable,
    input logic sleep,
    input logic isolate,
    input logic hold
);

  typedef enum int {
    AWAKE,
    WAITING,
    COUNTING,
    WINDOW,
    HOLD,
    ISOLATE,
    ASLEEP,
    SETTLE,
    UNKNOWN
  } phase_t;

  // Rules that can stay broken over several clocks count once per episode
  localparam int TrackIsolated = 0;
  localparam int TrackUnpowered = 1;
  localparam int ConnectedUnpowered = 2;
  localparam int ConnectedEarly = 3;
  localparam int IllegalCode = 4;
  localparam int Rules = 5;

  // Lengths that make an enable pulse or an awake spell count as long
  localparam int WakeClocks = N_SETTLE + 2 + N_WINDOW;
  localparam int HeldClocks = 3 * (WakeClocks + 2);
  localparam int LongAwakeClocks = N_SETTLE + N_WINDOW + 11;

  int failures = 0;
  bit [Rules-1:0] failing = '0;

  // Channel state
  phase_t phase = UNKNOWN;
  int settle_clocks = 0;
  int waiting_clocks = 0;
  int counting_clocks = 0;
  int window_clocks = 0;
  bit first_window = 1'b0;
  int awake_clocks = 0;
  int bias_clocks = -1;
  bit armed = 1'b0;
  bit timed_out = 1'b0;
  logic [2:0] last_code = 3'b000;
  bit reset_seen = 1'b0;

  // Enable as the sequencer sees it
  logic [2:0] samples;
  int edges = 0;
  realtime edge_time = 0;
  int pin_changes = 0;
  int pulse_clocks = 0;
  int pulse_windows = 0;

  // Enable as the pin shows it
  realtime pin_change_time = 0;
  phase_t pin_change_phase = UNKNOWN;
  bit pin_change_armed = 1'b0;

  // Wake and window-end latency
  int rise_edge = -1;
  realtime rise_time = 0;
  realtime pin_rise_time = 0;
  bit wake_clean = 1'b0;
  bit window_clean = 1'b0;
  bit handover_clean = 1'b0;
  int latency_min = 0, latency_max = 0;
  realtime wake_time_min = 0, wake_time_max = 0;
  int end_min = 0, end_max = 0;
  realtime end_time_min = 0, end_time_max = 0;
  int handover_latency_min = 0, handover_latency_max = 0;
  int first_end_min = 0, first_end_max = 0;
  realtime first_end_time_min = 0, first_end_time_max = 0;

  // Coverage
  int wakes = 0;
  int clean_wakes = 0;
  int descents = 0;
  int settle_aborts = 0;
  int full_windows = 0;
  int clean_window_ends = 0;
  int window_falls = 0;
  int awake_falls = 0;
  int handovers = 0;
  int clean_handovers = 0;
  int clean_first_ends = 0;
  int counting_falls = 0;
  int first_window_falls = 0;
  int handover_timeouts = 0;
  int timeout_ties = 0;
  int short_high_waiting = 0;
  int long_awakes = 0;
  int falls_in_hold = 0;
  int falls_in_isolate = 0;
  int rises_in_hold = 0;
  int rises_in_isolate = 0;
  int held_pulses = 0;
  int disarmed_sleeps = 0;
  int sampled_glitches = 0;
  int missed_glitches = 0;
  int short_high_armed = 0;
  int short_low_window = 0;
  int resets_in[UNKNOWN+1];

  function automatic logic [2:0] code_of(input phase_t value);
    case (value)
      AWAKE, WAITING, COUNTING, WINDOW: return 3'b000;
      HOLD: return 3'b001;
      ISOLATE, SETTLE: return 3'b011;
      ASLEEP: return 3'b111;
      default: return 3'bxxx;
    endcase
  endfunction

  // Tell the connected phases apart, and isolate from settle, by where the channel came from
  function automatic phase_t decode(input logic [2:0] code, input phase_t previous);
    case (code)
      3'b000: begin
        if (previous == SETTLE || previous == WINDOW) return WINDOW;
        if (previous == WAITING || previous == COUNTING) return previous;
        return AWAKE;
      end
      3'b001: return HOLD;
      3'b111: return ASLEEP;
      3'b011: if (previous == ASLEEP || previous == SETTLE) return SETTLE; else return ISOLATE;
      default: return UNKNOWN;
    endcase
  endfunction

  function automatic phase_t expect_next(input phase_t previous, input logic synced,
                                         input bit was_armed);
    case (previous)
      AWAKE: if (synced) return AWAKE; else return WAITING;
      WAITING: begin
        if (synced) return COUNTING;
        if (waiting_clocks >= N_HANDOVER) return HOLD;
        return WAITING;
      end
      COUNTING: begin
        if (!synced) return HOLD;
        if (counting_clocks >= N_SETTLE) return WINDOW;
        return COUNTING;
      end
      WINDOW: begin
        if (!synced || window_clocks >= N_WINDOW) return HOLD;
        return WINDOW;
      end
      HOLD: return ISOLATE;
      ISOLATE: return ASLEEP;
      ASLEEP: if (synced && was_armed) return SETTLE; else return ASLEEP;
      SETTLE: begin
        if (!synced) return ASLEEP;
        if (settle_clocks >= N_SETTLE) return WINDOW;
        return SETTLE;
      end
      default: return UNKNOWN;
    endcase
  endfunction

  // Pick a string without the ternary operator, which pads the shorter literal in Icarus
  function automatic string pick(input bit flag, input string chosen, input string other);
    if (flag) return chosen;
    return other;
  endfunction

  function automatic string show(input logic [2:0] code);
    return $sformatf("sleep %b isolate %b hold %b", code[2], code[1], code[0]);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("seq_bench: FAIL N_SETTLE=%0d N_WINDOW=%0d N_HANDOVER=%0d at %0.3f us: %s", N_SETTLE,
             N_WINDOW, N_HANDOVER, $realtime / 1000.0, message);
  endtask

  task automatic check(input int rule, input bit bad, input string message);
    if (bad && !failing[rule]) fail(message);
    failing[rule] = bad;
  endtask

  // Sample enable on every clock
  // The sequencer's synchroniser presets high, so the samples do too.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      samples <= 3'b111;
    end else begin
      samples <= {samples[1:0], enable};
      edges <= edges + 1;
      edge_time <= $realtime;

      // Count enable pulses, caught or missed
      if (samples[1:0] == 2'b01 && !enable) sampled_glitches++;
      if (samples[1:0] == 2'b10 && enable) sampled_glitches++;
      if (pin_changes >= 2 && enable == samples[0]) missed_glitches++;
      pin_changes <= 0;

      // Start a wake latency count at the first high sample
      if (enable && !samples[0]) begin
        rise_edge <= edges + 1;
        rise_time <= pin_rise_time;
        wake_clean <= 1'b1;
      end else if (!enable) begin
        wake_clean <= 1'b0;
        window_clean <= 1'b0;
      end
    end
  end

  // Watch the enable pin
  always @(enable) begin
    logic [2:0] code;
    code = {sleep, isolate, hold};
    pin_changes++;

    // Count pulses shorter than two clocks by the phase they began in
    if (rst_n && $realtime - pin_change_time < 2 * CLOCK_PERIOD) begin
      if (!enable && pin_change_phase == ASLEEP && pin_change_armed) short_high_armed++;
      if (!enable && pin_change_phase == WAITING) short_high_waiting++;
      if (enable && pin_change_phase == WINDOW) short_low_window++;
    end
    pin_change_time = $realtime;
    pin_change_phase = phase;
    pin_change_armed = armed;

    if (enable) begin
      pin_rise_time = $realtime;
      if (rst_n && code == 3'b001) rises_in_hold++;
      else if (rst_n && code == 3'b011 && (phase == HOLD || phase == ISOLATE)) rises_in_isolate++;
    end else if (rst_n && timed_out) begin
      if (code == 3'b001) falls_in_hold++;
      else if (code == 3'b011 && (phase == HOLD || phase == ISOLATE)) falls_in_isolate++;
    end
  end

  // Check the outputs as reset asserts
  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    resets_in[phase]++;
    #1;
    if ({sleep, isolate, hold} !== 3'b000)
      fail($sformatf("reset gave %s, expected all low", show({sleep, isolate, hold})));
  end

  // Check the channel every clock, midway between edges
  always @(negedge clk) begin
    logic [2:0] code;
    logic synced;
    phase_t expected, previous;
    bit was_armed;
    int waited;
    code = {sleep, isolate, hold};
    synced = samples[2];
    previous = phase;

    if (!rst_n || reset_seen) begin
      // Reset is the channel's settled operating point, so the bias counts as settled
      previous = AWAKE;
      settle_clocks = 0;
      waiting_clocks = 0;
      counting_clocks = 0;
      window_clocks = 0;
      first_window = 1'b0;
      awake_clocks = 0;
      bias_clocks = N_SETTLE;
      armed = 1'b0;
      timed_out = 1'b0;
      pulse_clocks = 0;
      pulse_windows = 0;
      last_code = 3'b000;
      failing = '0;
    end
    was_armed = armed;

    if (!rst_n) begin
      expected = AWAKE;
    end else begin
      expected = expect_next(previous, synced, was_armed);
    end

    // Compare with the expected phase
    if ($isunknown(code) || decode(code, previous) == UNKNOWN) begin
      check(IllegalCode, 1'b1, $sformatf("illegal output code, %s", show(code)));
      phase = UNKNOWN;
    end else begin
      check(IllegalCode, 1'b0, "");
      if (expected != UNKNOWN && code != code_of(expected)) begin
        fail($sformatf("after %s with synchronised enable %b%s, expected %s, saw %s",
                       previous.name(), synced, pick(was_armed, " (armed)", ""), expected.name(),
                       show(code)));
        phase = decode(code, previous);
      end else begin
        if (expected == UNKNOWN) phase = decode(code, previous);
        else phase = expected;
      end
    end

    // Check the window's length as it ends
    if (rst_n && previous == WINDOW && phase != WINDOW) begin
      if (synced && window_clocks != N_WINDOW)
        fail($sformatf("window ended after %0d clocks with enable high, expected %0d",
                       window_clocks, N_WINDOW));
      if (!synced && window_clocks > N_WINDOW)
        fail($sformatf("window ran %0d clocks, expected at most %0d", window_clocks, N_WINDOW));
    end

    // Check one window per enable pulse
    if (!synced) begin
      pulse_clocks = 0;
      pulse_windows = 0;
    end else if (rst_n) begin
      pulse_clocks++;
    end
    if (rst_n && previous != WINDOW && phase == WINDOW) begin
      if (pulse_windows != 0) fail("second window in one enable pulse");
      pulse_windows++;
    end
    if (rst_n && pulse_clocks == HeldClocks && pulse_windows == 1) held_pulses++;

    // Update the clock counts and arming
    waited = waiting_clocks;
    settle_clocks = (phase == SETTLE) ? settle_clocks + 1 : 0;
    waiting_clocks = (phase == WAITING) ? waiting_clocks + 1 : 0;
    counting_clocks = (phase == COUNTING) ? counting_clocks + 1 : 0;
    window_clocks = (phase == WINDOW) ? window_clocks + 1 : 0;
    awake_clocks = (rst_n && phase == AWAKE) ? awake_clocks + 1 : 0;
    if (!synced) armed = 1'b1;
    else if ((previous == SETTLE || previous == COUNTING) && phase == WINDOW) armed = 1'b0;

    // Update the bias, envelope and output state
    if (sleep !== 1'b0) bias_clocks = -1;
    else if (bias_clocks < 1_000_000) bias_clocks++;

    check(TrackIsolated, hold === 1'b0 && isolate !== 1'b0, "OUT tracks while the envelope is isolated");
    check(TrackUnpowered, hold === 1'b0 && sleep !== 1'b0, "OUT tracks with the bias off");
    check(ConnectedUnpowered, isolate === 1'b0 && sleep !== 1'b0, "envelope connected with the bias off");
    check(ConnectedEarly, isolate === 1'b0 && sleep === 1'b0 && bias_clocks < N_SETTLE,
          $sformatf("envelope connected %0d clocks after the bias came on", bias_clocks));

    // Check the order of each edge against the last clock
    if (rst_n && !reset_seen && !$isunknown({code, last_code})) begin
      if (!last_code[1] && code[1] && !code[0]) fail("isolate rose before hold");
      if (!last_code[2] && code[2] && !code[1]) fail("sleep rose before isolate");
      if (last_code[2] && !code[2] && code[1:0] != 2'b11) fail("sleep did not fall first on the way up");
    end

    // Count the transitions of interest
    if (rst_n && !reset_seen) begin
      if (previous == SETTLE && phase == WINDOW) wakes++;
      if (previous == SETTLE && phase == ASLEEP) settle_aborts++;
      if (previous == ISOLATE && phase == ASLEEP) descents++;
      if (previous == AWAKE && phase == WAITING) awake_falls++;
      if (previous == COUNTING && phase == WINDOW) handovers++;
      if (previous == COUNTING && phase == HOLD) counting_falls++;
      if (previous == WAITING && phase == HOLD) handover_timeouts++;
      if (previous == WAITING && phase == COUNTING && waited == N_HANDOVER) timeout_ties++;
      if (previous == WINDOW && phase == HOLD) begin
        if (synced) full_windows++;
        else window_falls++;
        if (!synced && first_window) first_window_falls++;
      end
      if (previous == ASLEEP && !synced && !was_armed && timed_out)
        disarmed_sleeps++;
    end
    if (previous == COUNTING && phase == WINDOW) first_window = 1'b1;
    else if (phase != WINDOW) first_window = 1'b0;
    if (code_of(phase) == 3'b000 || phase == SETTLE) timed_out = 1'b0;
    else if (previous == WINDOW && phase == HOLD && synced) timed_out = 1'b1;
    if (awake_clocks == LongAwakeClocks) long_awakes++;

    // Check the wake latency when enable rose on an asleep or waiting channel and stayed high
    if (rst_n && rise_edge >= 0 && edges == rise_edge + 1) begin
      handover_clean = (phase == WAITING);
      if (phase != ASLEEP && phase != WAITING) wake_clean = 1'b0;
    end
    // A wake is clean only once the channel was seen asleep or waiting at the edge after the
    // first high sample. A settle that ends sooner belongs to an earlier rise (a low sample
    // still in the synchroniser), and is left to the clock-by-clock check above.
    if (rst_n && !reset_seen && (previous == SETTLE || previous == COUNTING) && phase == WINDOW &&
        wake_clean && edges >= rise_edge + 2) begin
      int latency;
      realtime wake_time;
      latency = edges - rise_edge;
      wake_time = edge_time - rise_time;
      if (latency != N_SETTLE + 2)
        fail($sformatf("track began %0d clocks after the first high enable sample%s, expected %0d",
                       latency, pick(handover_clean, " after reset", ""), N_SETTLE + 2));
      if (handover_clean) begin
        if (clean_handovers == 0 || latency < handover_latency_min) handover_latency_min = latency;
        if (clean_handovers == 0 || latency > handover_latency_max) handover_latency_max = latency;
        clean_handovers++;
      end else begin
        if (clean_wakes == 0 || latency < latency_min) latency_min = latency;
        if (clean_wakes == 0 || latency > latency_max) latency_max = latency;
        if (clean_wakes == 0 || wake_time < wake_time_min) wake_time_min = wake_time;
        if (clean_wakes == 0 || wake_time > wake_time_max) wake_time_max = wake_time;
        clean_wakes++;
      end
      wake_clean = 1'b0;
      window_clean = 1'b1;
    end

    // Check when a clean window ends with enable still high
    if (rst_n && !reset_seen && previous == WINDOW && phase != WINDOW && synced && window_clean) begin
      int latency;
      realtime end_time;
      latency = edges - rise_edge;
      end_time = edge_time - rise_time;
      if (latency != WakeClocks)
        fail($sformatf("%s ended %0d clocks after the first high enable sample, expected %0d",
                       pick(handover_clean, "first window after reset", "window"), latency,
                       WakeClocks));
      if (handover_clean) begin
        if (clean_first_ends == 0 || latency < first_end_min) first_end_min = latency;
        if (clean_first_ends == 0 || latency > first_end_max) first_end_max = latency;
        if (clean_first_ends == 0 || end_time < first_end_time_min) first_end_time_min = end_time;
        if (clean_first_ends == 0 || end_time > first_end_time_max) first_end_time_max = end_time;
        clean_first_ends++;
      end else begin
        if (clean_window_ends == 0 || latency < end_min) end_min = latency;
        if (clean_window_ends == 0 || latency > end_max) end_max = latency;
        if (clean_window_ends == 0 || end_time < end_time_min) end_time_min = end_time;
        if (clean_window_ends == 0 || end_time > end_time_max) end_time_max = end_time;
        clean_window_ends++;
      end
    end
    if (phase != WINDOW) window_clean = 1'b0;

    last_code = code;
    reset_seen = 1'b0;
  end

  // Report coverage, and fail on any case that the stimulus never reached
  task automatic summarize();
    string name;
    name = $sformatf("seq_bench: N_SETTLE=%0d N_WINDOW=%0d N_HANDOVER=%0d:", N_SETTLE, N_WINDOW,
                     N_HANDOVER);
    $display("%s %0d wakes, %0d full windows, %0d descents, %0d settle aborts", name, wakes,
             full_windows, descents, settle_aborts);
    $display("%s enable fell %0d times in the window, %0d in the awake state after reset", name,
             window_falls, awake_falls);
    $display("%s %0d handovers through waiting and counting, %0d waits timed out, %0d rises on the time-out clock",
             name, handovers, handover_timeouts, timeout_ties);
    $display("%s enable fell %0d times while counting and %0d times in the first window after reset",
             name, counting_falls, first_window_falls);
    $display("%s enable fell %0d times in hold and %0d times in isolate after a full window", name,
             falls_in_hold, falls_in_isolate);
    $display("%s enable rose %0d times in hold and %0d times in isolate", name, rises_in_hold,
             rises_in_isolate);
    $display("%s %0d enable pulses held over %0d clocks with one window, %0d sleeps with enable high",
             name, held_pulses, HeldClocks, disarmed_sleeps);
    $display("%s %0d awake spells after reset of %0d clocks or more", name, long_awakes,
             LongAwakeClocks);
    $display("%s %0d enable pulses of one clock, %0d missed by every edge", name, sampled_glitches,
             missed_glitches);
    $display("%s pulses under two clocks: %0d high while asleep and armed, %0d high while waiting, %0d low in the window",
             name, short_high_armed, short_high_waiting, short_low_window);
    $display("%s resets in awake %0d, waiting %0d, counting %0d, window %0d, hold %0d, isolate %0d, asleep %0d, settle %0d",
             name, resets_in[AWAKE], resets_in[WAITING], resets_in[COUNTING], resets_in[WINDOW],
             resets_in[HOLD], resets_in[ISOLATE], resets_in[ASLEEP], resets_in[SETTLE]);
    $display("%s %0d clean wakes, track %0d to %0d clocks after the first sample, %0.1f to %0.1f us after enable",
             name, clean_wakes, latency_min, latency_max, wake_time_min / 1000.0,
             wake_time_max / 1000.0);
    $display("%s %0d clean window ends, %0d to %0d clocks after the first sample, %0.1f to %0.1f us after enable",
             name, clean_window_ends, end_min, end_max, end_time_min / 1000.0, end_time_max / 1000.0);
    $display("%s %0d clean handovers, track %0d to %0d clocks after the first sample", name,
             clean_handovers, handover_latency_min, handover_latency_max);
    $display("%s %0d clean first windows after reset, end %0d to %0d clocks after the first sample, %0.1f to %0.1f us after enable",
             name, clean_first_ends, first_end_min, first_end_max, first_end_time_min / 1000.0,
             first_end_time_max / 1000.0);

    if (wakes == 0) fail("no wake");
    if (clean_wakes == 0) fail("no wake with a measured latency");
    if (full_windows == 0) fail("no full window");
    if (clean_window_ends == 0) fail("no window end with a measured latency");
    if (descents == 0) fail("no descent");
    if (settle_aborts == 0) fail("no enable fall during settle");
    if (window_falls == 0) fail("no enable fall during the window");
    if (awake_falls == 0) fail("no enable fall in the awake state after reset");
    if (handovers == 0) fail("no handover through waiting and counting");
    if (clean_handovers == 0) fail("no handover with a measured latency");
    if (clean_first_ends == 0) fail("no first window end after reset with a measured latency");
    if (clean_first_ends != 0 && clean_window_ends != 0 &&
        (first_end_min != end_min || first_end_max != end_max))
      fail("the first window after reset ends at another latency than the later windows");
    if (handover_timeouts == 0) fail("no wait timed out after reset");
    if (timeout_ties == 0) fail("no enable rise on the time-out clock");
    if (counting_falls == 0) fail("no enable fall while counting after reset");
    if (first_window_falls == 0) fail("no enable fall in the first window after reset");
    if (short_high_waiting == 0) fail("no short high enable pulse while waiting");
    if (falls_in_hold == 0) fail("no enable fall during hold after a full window");
    if (falls_in_isolate == 0) fail("no enable fall during isolate after a full window");
    if (rises_in_hold == 0) fail("no enable rise during hold");
    if (rises_in_isolate == 0) fail("no enable rise during isolate");
    if (held_pulses == 0) fail("no enable pulse held over several windows");
    if (disarmed_sleeps == 0) fail("no sleep with enable high after a full window");
    if (long_awakes == 0) fail("no long awake spell after reset");
    if (sampled_glitches == 0) fail("no enable pulse of one clock");
    if (missed_glitches == 0) fail("no enable pulse between edges");
    if (short_high_armed == 0) fail("no short high enable pulse while asleep and armed");
    if (short_low_window == 0) fail("no short low enable pulse in the window");
    for (int p = AWAKE; p < UNKNOWN; p++) begin
      phase_t value = phase_t'(p);
      if (resets_in[p] == 0) fail($sformatf("no reset in %s", value.name()));
    end
  endtask

endmodule
