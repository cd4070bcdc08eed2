// Channel wake-up sequencer

module wake_sequencer #(
    parameter int N_SETTLE = 16,
    parameter int N_WINDOW = 333,
    parameter int N_HANDOVER = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic sleep,
    output logic isolate,
    output logic hold
);

  // Encode each state as a two-bit tag above {sleep, isolate, hold}, so the outputs come
  // straight from flops
  localparam logic [4:0] AWAKE = 5'b00_000;
  localparam logic [4:0] WAITING = 5'b01_000;
  localparam logic [4:0] COUNTING = 5'b11_000;
  localparam logic [4:0] WINDOW = 5'b10_000;
  localparam logic [4:0] HOLD = 5'b00_001;
  localparam logic [4:0] ISOLATE = 5'b00_011;
  localparam logic [4:0] SETTLE = 5'b01_011;
  localparam logic [4:0] ASLEEP = 5'b00_111;

  localparam int CountMax = (N_HANDOVER > N_SETTLE && N_HANDOVER > N_WINDOW) ? N_HANDOVER :
                            (N_SETTLE > N_WINDOW) ? N_SETTLE : N_WINDOW;
  localparam int CountWidth = (CountMax > 1) ? $clog2(CountMax) : 1;
  localparam logic [CountWidth-1:0] SettleStart = CountWidth'(N_SETTLE - 1);
  localparam logic [CountWidth-1:0] WindowStart = CountWidth'(N_WINDOW - 1);
  localparam logic [CountWidth-1:0] HandoverStart = CountWidth'(N_HANDOVER - 1);

  logic [1:0] enable_meta;
  logic enable_sync;
  logic armed;
  logic counting_done;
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

  assign counting_done = enable_sync && (count == '0);
  assign window_start = counting_done && (state == SETTLE || state == COUNTING);

  // Select next state
  // After reset the channel stays connected until enable has fallen and risen again, and then
  // counts N_SETTLE clocks as a wake from sleep does, so the first window ends at the same
  // phase of the frame as every later one. A rise sampled on the last clock of the wait wins
  // over the time-out, because the channel is still connected and its window then keeps the
  // usual phase. A reset released with enable low also waits, for up to N_HANDOVER clocks.
  //
  // A rise of enable during hold or isolate does not turn the descent around. The low level
  // has armed the channel, which goes to sleep and then wakes through a full settle into a new
  // window, because isolate has already frozen the held nodes and only a full settle makes
  // reconnecting them safe. A window that times out with enable still high leaves the channel
  // disarmed, so it sleeps until enable goes low and high again.
  always_comb begin
    state_next = state;
    case (state)
      AWAKE:   if (!enable_sync) state_next = WAITING;
      WAITING: begin
        if (enable_sync) state_next = COUNTING;
        else if (count == '0) state_next = HOLD;
      end
      COUNTING: begin
        if (!enable_sync) state_next = HOLD;
        else if (counting_done) state_next = WINDOW;
      end
      WINDOW:  if (!enable_sync || count == '0) state_next = HOLD;
      HOLD:    state_next = ISOLATE;
      ISOLATE: state_next = ASLEEP;
      ASLEEP:  if (enable_sync && armed) state_next = SETTLE;
      SETTLE: begin
        if (!enable_sync) state_next = ASLEEP;
        else if (counting_done) state_next = WINDOW;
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
        AWAKE:   count <= HandoverStart;
        WAITING: count <= enable_sync ? SettleStart : count - 1'b1;
        SETTLE, COUNTING: count <= (count == '0) ? WindowStart : count - 1'b1;
        WINDOW:  if (count != '0) count <= count - 1'b1;
        default: count <= SettleStart;
      endcase

      if (!enable_sync) armed <= 1'b1;
      else if (window_start) armed <= 1'b0;
    end
  end

  assign {sleep, isolate, hold} = state[2:0];

endmodule
