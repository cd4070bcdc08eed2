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
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
