// Channel wake-up sequencer

module wake_sequencer #(
    parameter int N_SETTLE = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic sleep,
    output logic isolate,
    output logic hold
);

  // Encode each state as {waking, sleep, isolate, hold}, so the outputs come straight from flops
  localparam logic [3:0] RUN = 4'b0_000;
  localparam logic [3:0] HOLD = 4'b0_001;
  localparam logic [3:0] ISOLATE = 4'b0_011;
  localparam logic [3:0] ASLEEP = 4'b0_111;
  localparam logic [3:0] SETTLE = 4'b1_011;

  localparam int CountWidth = (N_SETTLE > 1) ? $clog2(N_SETTLE) : 1;
  localparam logic [CountWidth-1:0] CountStart = CountWidth'(N_SETTLE - 1);

  logic [1:0] enable_meta;
  logic enable_sync;
  logic [3:0] state, state_next;
  logic [CountWidth-1:0] count;

  // Synchronise enable
  // The synchroniser presets high to match the awake reset state, so enable held high
  // through reset release does not start a sleep cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_meta <= 2'b11;
    else enable_meta <= {enable_meta[0], enable};
  end

  assign enable_sync = enable_meta[1];

  // Select next state
  // The machine follows the level of enable, so a reset released while enable is low
  // starts the descent at once. A rising enable during hold or isolate does not turn the descent around. The channel
  // finishes going to sleep and then wakes through settle, because isolate has already
  // frozen the held nodes and only a full settle makes reconnecting them safe.
  always_comb begin
    state_next = state;
    case (state)
      RUN:     if (!enable_sync) state_next = HOLD;
      HOLD:    state_next = ISOLATE;
      ISOLATE: state_next = ASLEEP;
      ASLEEP:  if (enable_sync) state_next = SETTLE;
      SETTLE: begin
        if (!enable_sync) state_next = ASLEEP;
        else if (count == '0) state_next = RUN;
      end
      default: state_next = ASLEEP;
    endcase
  end

  // Update state and settle count
  // Only the assertion of rst_n is asynchronous. Its release must come through a reset
  // synchroniser on clk to meet recovery and removal at the state flops.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RUN;
      count <= '0;
    end else begin
      state <= state_next;
      if (state != SETTLE) count <= CountStart;
      else if (count != '0) count <= count - 1'b1;
    end
  end

  assign {sleep, isolate, hold} = state[2:0];

endmodule
