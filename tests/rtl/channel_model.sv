// Channel state model for the sequencer bench

`timescale 1ns / 1ns

module channel_model #(
    parameter int N_SETTLE = 16
) (
    input logic clk,
    input logic rst_n,
    input logic enable,
    input logic sleep,
    input logic isolate,
    input logic hold
);

  typedef enum int {
    RUN,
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

  int failures = 0;
  bit [Rules-1:0] failing = '0;

  // Channel state
  phase_t phase = UNKNOWN;
  int settle_clocks = 0;
  int bias_clocks = -1;
  logic [2:0] last_code = 3'b000;
  bit reset_seen = 1'b0;

  // Enable as the sequencer sees it
  logic [2:0] samples;
  int edges = 0;
  realtime edge_time = 0;
  int pin_changes = 0;

  // Wake latency
  int rise_edge = -1;
  realtime rise_time = 0;
  realtime pin_rise_time = 0;
  bit wake_clean = 1'b0;
  int latency_min = 0, latency_max = 0;
  realtime wake_time_min = 0, wake_time_max = 0;

  // Coverage
  int wakes = 0;
  int descents = 0;
  int settle_aborts = 0;
  int rises_in_hold = 0;
  int rises_in_isolate = 0;
  int sampled_glitches = 0;
  int missed_glitches = 0;
  int clean_wakes = 0;
  int resets_in[UNKNOWN+1];

  function automatic logic [2:0] code_of(input phase_t value);
    case (value)
      RUN: return 3'b000;
      HOLD: return 3'b001;
      ISOLATE, SETTLE: return 3'b011;
      ASLEEP: return 3'b111;
      default: return 3'bxxx;
    endcase
  endfunction

  // Tell isolate from settle by where the channel came from
  function automatic phase_t decode(input logic [2:0] code, input phase_t previous);
    case (code)
      3'b000: return RUN;
      3'b001: return HOLD;
      3'b111: return ASLEEP;
      3'b011: if (previous == ASLEEP || previous == SETTLE) return SETTLE; else return ISOLATE;
      default: return UNKNOWN;
    endcase
  endfunction

  function automatic phase_t expect_next(input phase_t previous, input logic synced, input int clocks);
    case (previous)
      RUN: if (synced) return RUN; else return HOLD;
      HOLD: return ISOLATE;
      ISOLATE: return ASLEEP;
      ASLEEP: if (synced) return SETTLE; else return ASLEEP;
      SETTLE: begin
        if (!synced) return ASLEEP;
        if (clocks >= N_SETTLE) return RUN;
        return SETTLE;
      end
      default: return UNKNOWN;
    endcase
  endfunction

  function automatic string show(input logic [2:0] code);
    return $sformatf("sleep %b isolate %b hold %b", code[2], code[1], code[0]);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("seq_bench: FAIL N_SETTLE=%0d at %0.3f us: %s", N_SETTLE, $realtime / 1000.0, message);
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
      end
    end
  end

  always @(enable) begin
    pin_changes++;
    if (enable) begin
      pin_rise_time = $realtime;
      if (rst_n && {sleep, isolate, hold} == 3'b001) rises_in_hold++;
      else if (rst_n && {sleep, isolate, hold} == 3'b011 && (phase == HOLD || phase == ISOLATE))
        rises_in_isolate++;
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
    phase_t expected, previous;
    code = {sleep, isolate, hold};
    previous = phase;

    if (!rst_n || reset_seen) begin
      // Reset is the channel's settled operating point, so the bias counts as settled
      previous = RUN;
      settle_clocks = 0;
      bias_clocks = N_SETTLE;
      last_code = 3'b000;
      failing = '0;
    end

    if (!rst_n) begin
      expected = RUN;
    end else begin
      expected = expect_next(previous, samples[2], settle_clocks);
    end

    // Compare with the expected phase
    if ($isunknown(code) || decode(code, previous) == UNKNOWN) begin
      check(IllegalCode, 1'b1, $sformatf("illegal output code, %s", show(code)));
      phase = UNKNOWN;
    end else begin
      check(IllegalCode, 1'b0, "");
      if (expected != UNKNOWN && code != code_of(expected)) begin
        fail($sformatf("after %s with synchronised enable %b, expected %s, saw %s", previous.name(),
                       samples[2], expected.name(), show(code)));
        phase = decode(code, previous);
      end else begin
        if (expected == UNKNOWN) phase = decode(code, previous);
        else phase = expected;
      end
    end
    settle_clocks = (phase == SETTLE) ? settle_clocks + 1 : 0;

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
      if (previous == SETTLE && phase == RUN) wakes++;
      if (previous == SETTLE && phase == ASLEEP) settle_aborts++;
      if (previous == ISOLATE && phase == ASLEEP) descents++;
    end

    // Check the wake latency when enable rose on an asleep channel and stayed high
    if (rst_n && rise_edge >= 0 && edges == rise_edge + 1 && phase != ASLEEP) wake_clean = 1'b0;
    // A wake is clean only once the channel was seen asleep at the edge after the first high
    // sample; a settle that ends sooner belongs to an earlier rise (a low sample still in the
    // synchroniser), and is left to the clock-by-clock check above.
    if (rst_n && !reset_seen && previous == SETTLE && phase == RUN && wake_clean &&
        edges >= rise_edge + 2) begin
      int latency;
      realtime wake_time;
      latency = edges - rise_edge;
      wake_time = edge_time - rise_time;
      if (latency != N_SETTLE + 2)
        fail($sformatf("track began %0d clocks after the first high enable sample, expected %0d",
                       latency, N_SETTLE + 2));
      if (clean_wakes == 0 || latency < latency_min) latency_min = latency;
      if (clean_wakes == 0 || latency > latency_max) latency_max = latency;
      if (clean_wakes == 0 || wake_time < wake_time_min) wake_time_min = wake_time;
      if (clean_wakes == 0 || wake_time > wake_time_max) wake_time_max = wake_time;
      clean_wakes++;
      wake_clean = 1'b0;
    end

    last_code = code;
    reset_seen = 1'b0;
  end

  // Report coverage, and fail on any case that the stimulus never reached
  task automatic summarize();
    $display("seq_bench: N_SETTLE=%0d: %0d wakes, %0d descents, %0d settle aborts", N_SETTLE, wakes,
             descents, settle_aborts);
    $display("seq_bench: N_SETTLE=%0d: enable rose %0d times in hold and %0d times in isolate",
             N_SETTLE, rises_in_hold, rises_in_isolate);
    $display("seq_bench: N_SETTLE=%0d: %0d enable pulses of one clock, %0d missed by every edge",
             N_SETTLE, sampled_glitches, missed_glitches);
    $display("seq_bench: N_SETTLE=%0d: resets in run %0d, hold %0d, isolate %0d, asleep %0d, settle %0d",
             N_SETTLE, resets_in[RUN], resets_in[HOLD], resets_in[ISOLATE], resets_in[ASLEEP],
             resets_in[SETTLE]);
    $display("seq_bench: N_SETTLE=%0d: %0d clean wakes, track %0d to %0d clocks after the first sample, %0.1f to %0.1f us after enable",
             N_SETTLE, clean_wakes, latency_min, latency_max, wake_time_min / 1000.0,
             wake_time_max / 1000.0);

    if (wakes == 0) fail("no wake");
    if (clean_wakes == 0) fail("no wake with a measured latency");
    if (descents == 0) fail("no descent");
    if (settle_aborts == 0) fail("no enable fall during settle");
    if (rises_in_hold == 0) fail("no enable rise during hold");
    if (rises_in_isolate == 0) fail("no enable rise during isolate");
    if (sampled_glitches == 0) fail("no enable pulse of one clock");
    if (missed_glitches == 0) fail("no enable pulse between edges");
    for (int p = RUN; p <= SETTLE; p++) begin
      phase_t value = phase_t'(p);
      if (resets_in[p] == 0) fail($sformatf("no reset in %s", value.name()));
    end
  endtask

endmodule
