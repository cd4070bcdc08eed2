// Wake sequencer for d_cosim

`timescale 1ns / 1ns

// Pack the ports into one vector each way, because d_cosim maps pins by vector position
module wake_sequencer_cosim #(
    parameter int N_SETTLE = 16,
    parameter int N_WINDOW = 333,
    parameter int N_HANDOVER = 1024
) (
    input  logic [2:0] din,
    output logic [2:0] dout
);

  wake_sequencer #(
      .N_SETTLE(N_SETTLE),
      .N_WINDOW(N_WINDOW),
      .N_HANDOVER(N_HANDOVER)
  ) sequencer (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .enable (din[2]),
      .sleep  (dout[0]),
      .isolate(dout[1]),
      .hold   (dout[2])
  );

endmodule
