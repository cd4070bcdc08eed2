// Channel wake-up sequencer

module wake_sequencer #(
    parameter int N_SETTLE = 16,
    parameter int N_WINDOW = 333
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic sleep,
    output logic isolate,
    output logic hold
);

  // Encode each state as {window, settle, sleep, isolate, hold}, so the outputs come straight from flops
  localparam logic [4:0] AWAKE = 5'b00_000;
  localparam logic [4:0] WINDOW = 5'b10_000;
  localparam logic [4:0] HOLD = 5'b00_001;
  localparam logic [4:0] ISOLATE = 5'b00_011;
  localparam logic [4:0] ASLEEP = 5'b00_111;
  localparam logic [4:0] SETTLE = 5'b01_011;

  localparam int CountMax = (N_SETTLE > N_WINDOW) ? N_SETTLE : N_WINDOW;
  localparam int CountWidth = (CountMax > 1) ? $clog2(CountMax) : 1;
  localparam logic [CountWidth-1:0] SettleStart = CountWidth'(N_SETTLE - 1);
  localparam logic [CountWidth-1:0] WindowStart = CountWidth'(N_WINDOW - 1);

  logic [1:0] enable_meta;
  logic enable_sync;
  logic armed;
  logic window_start;
  logic [4:0] state, state_next;
  logic [CountWidth-1:0] count;

  // Synchronise enable
  // The synchroniser presets high to match the awake reset state, so enable held high
  // through reset release does not start a sleep cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_meta <= 2'b11;
    else enable_meta <= {enable_meta[0], enable};
  end

  assign enable_sync = enable_meta[1];

  assign window_start = (state == SETTLE) && enable_sync && (count == '0);

  // Select next state
  // The awake state after reset counts no window and is left only when enable falls. A reset
  // released with enable low therefore descends once the low level is through the synchroniser.
  // A rise of enable during hold or isolate does not turn the descent around. The low level
  // has armed the channel, which goes to sleep and then wakes through a full settle into a new
  // window, because isolate has already frozen the held nodes and only a full settle makes
  // reconnecting them safe. A window that times out with enable still high leaves the channel
  // disarmed, so it sleeps until enable goes low and high again.
  always_comb begin
    state_next = state;
    case (state)
      AWAKE:   if (!enable_sync) state_next = HOLD;
      WINDOW:  if (!enable_sync || count == '0) state_next = HOLD;
      HOLD:    state_next = ISOLATE;
      ISOLATE: state_next = ASLEEP;
      ASLEEP:  if (enable_sync && armed) state_next = SETTLE;
      SETTLE: begin
        if (!enable_sync) state_next = ASLEEP;
        else if (window_start) state_next = WINDOW;
      end
      default: state_next = ASLEEP;
    endcase
  end

  // Update state, count and arming
  // Only the assertion of rst_n is asynchronous. Its release must come through a reset
  // synchroniser on clk to meet recovery and removal at the state flops.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= AWAKE;
      count <= '0;
      armed <= 1'b0;
    end else begin
      state <= state_next;

      case (state)
        SETTLE:  count <= (count == '0) ? WindowStart : count - 1'b1;
        WINDOW:  if (count != '0) count <= count - 1'b1;
        default: count <= SettleStart;
      endcase

      if (!enable_sync) armed <= 1'b1;
      else if (window_start) armed <= 1'b0;
    end
  end

  assign {sleep, isolate, hold} = state[2:0];

endmodule
