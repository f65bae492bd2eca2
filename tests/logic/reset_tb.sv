//------------------------------------------------------------------------------
// reset_tb.sv  Known reset values of the trim logic
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam real HalfPeriod = 50.0;  // 10 MHz

  // Unit under test: reset with the clock running or stopped
  logic       clk       = 1'b0;
  logic       clock_run = 1'b0;
  logic       rst_n     = 1'b1;
  logic       start     = 1'b0;
  logic [2:0] n_inj     = 3'd2;
  logic       comp      = 1'b0;
  logic       tp;
  logic [4:0] trim;
  logic       busy;
  logic       done;

  trim_fsm dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .n_inj (n_inj),
    .comp  (comp),
    .tp    (tp),
    .trim  (trim),
    .busy  (busy),
    .done  (done)
  );

  always #(HalfPeriod) if (clock_run) clk = ~clk;

  // Second unit: rst_n low from power-up, clock running from the start
  logic       clk_b = 1'b0;
  logic       tp_b;
  logic [4:0] trim_b;
  logic       busy_b;
  logic       done_b;

  trim_fsm dut_b (
    .clk   (clk_b),
    .rst_n (1'b0),
    .start (1'b0),
    .n_inj (3'd1),
    .comp  (1'b0),
    .tp    (tp_b),
    .trim  (trim_b),
    .busy  (busy_b),
    .done  (done_b)
  );

  always #(HalfPeriod) clk_b = ~clk_b;

  // Outputs unknown or away from their reset value
  int unknown_outputs = 0;

  task automatic check(input string label, input logic tp_now, input logic [4:0] trim_now,
                       input logic busy_now, input logic done_now);
    if ($isunknown(tp_now) || tp_now !== 1'b0) begin
      unknown_outputs++;
      $display("BAD %s: tp %b", label, tp_now);
    end
    if ($isunknown(trim_now) || trim_now !== 5'd16) begin
      unknown_outputs++;
      $display("BAD %s: trim %b", label, trim_now);
    end
    if ($isunknown(busy_now) || busy_now !== 1'b0) begin
      unknown_outputs++;
      $display("BAD %s: busy %b", label, busy_now);
    end
    if ($isunknown(done_now) || done_now !== 1'b0) begin
      unknown_outputs++;
      $display("BAD %s: done %b", label, done_now);
    end
  endtask

  task automatic check_dut(input string label);
    check(label, tp, trim, busy, done);
  endtask

  // Some pulses on comp while a search runs
  always @(posedge tp) begin
    #300 comp = 1'b1;
    #50  comp = 1'b0;
  end

  task automatic start_search();
    #(HalfPeriod * 1.4) start = 1'b1;
    #(HalfPeriod * 8)   start = 1'b0;
    wait (tp === 1'b1);
    #(HalfPeriod * 7.2);
  endtask

  initial begin
    // Power-up, clock stopped: no edge has reached any register
    #10 rst_n = 1'b0;
    #1  check_dut("power-up, clock stopped, at once");
    #990 check_dut("power-up, clock stopped, 1 us");

    // Clock running, reset held, then released with start low
    clock_run = 1'b1;
    #(HalfPeriod * 10) check_dut("clock running, reset held");
    #(HalfPeriod * 0.6) rst_n = 1'b1;
    #(HalfPeriod * 20) check_dut("reset released, idle");

    // Reset in a search, clock running
    start_search();
    if (busy !== 1'b1) begin
      unknown_outputs++;
      $display("BAD search before reset: busy %b", busy);
    end
    rst_n = 1'b0;
    #1 check_dut("search, clock running, at once");
    #(HalfPeriod * 10) check_dut("search, clock running, 5 cycles");
    #(HalfPeriod * 0.6) rst_n = 1'b1;
    #(HalfPeriod * 20) check_dut("released after search reset");

    // Reset in a search, clock stopped
    start_search();
    clock_run = 1'b0;
    #(HalfPeriod * 3) rst_n = 1'b0;
    #1   check_dut("search, clock stopped, at once");
    #999 check_dut("search, clock stopped, 1 us");

    // rst_n low from power-up, clock running
    check("power-up, reset low, clock running", tp_b, trim_b, busy_b, done_b);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // A hung search gives no figure line
  initial begin
    #5ms;
    $display("BAD reset bench did not finish");
    $finish;
  end

endmodule
