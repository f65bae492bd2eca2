//------------------------------------------------------------------------------
// trim_fsm_tb.sv  Self-checking trim search around a channel model
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_fsm_tb;

  localparam real ClockPeriod    = 100.0;   // 10 MHz
  localparam real WindowLength   = 2000.0;  // tp high, 20 cycles
  localparam real RecoveryLength = 20000.0; // tp low between pulses, 200 cycles or more
  localparam int  WatchdogCycles = 9000;    // a search takes at most 7,900 cycles

  // Channel model modes
  localparam int ByTarget = 0;  // fires when code <= target
  localparam int ByCount  = 1;  // fires exactly count of every n injections
  localparam int ByNoise  = 2;  // as ByTarget, minority flips near the target

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [2:0] n_inj = 3'd1;
  logic       comp;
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

  always #(ClockPeriod / 2) clk = ~clk;

  // Failure count
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // Pseudo-random numbers, fixed seed (xorshift32)
  logic [31:0] random_state = 32'h1bad_5eed;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // Channel model settings
  int  mode          = ByTarget;
  int  target        = -1;     // -1 never fires, 31 always fires
  int  count         = 0;
  int  injections    = 1;      // n_inj with 0 taken as 1
  int  expected      = 0;
  bit  strays        = 1'b0;   // stray comp pulses in the recovery time
  int  pulses        = 0;      // tp pulses in this search
  int  fires         = 0;
  logic [7:0] flips;           // injections flipped at this step (ByNoise)

  logic channel_pulse = 1'b0;
  logic stray_pulse   = 1'b0;
  assign comp = channel_pulse | stray_pulse;

  // Minority flips for one step: (n - 1) / 2 distinct injections
  task automatic draw_flips();
    int wanted;
    int slot;
    flips  = '0;
    wanted = (injections - 1) / 2;
    while (wanted > 0) begin
      slot = next_random() % injections;
      if (!flips[slot]) begin
        flips[slot] = 1'b1;
        wanted--;
      end
    end
  endtask

  function automatic logic [4:0] trial_code(input int step);
    logic [4:0] above;
    above = 5'(expected) & ~(5'b11111 >> step);
    return above | (5'b10000 >> step);
  endfunction

  // Channel: a pulse after a tp rising edge
  realtime rise_time;
  realtime fall_time;
  logic [4:0] code_at_rise;

  always @(posedge tp) begin : channel
    int  step;
    int  slot;
    bit  fire;
    int  delay;
    int  width;
    rise_time    = $realtime;
    code_at_rise = trim;
    step         = pulses / injections;
    slot         = pulses % injections;
    if (busy !== 1'b1 || done !== 1'b0)
      fail($sformatf("tp rose with busy %b done %b", busy, done));
    if (pulses > 0 && rise_time - fall_time < RecoveryLength)
      fail($sformatf("tp low for %0.1f ns before pulse %0d", rise_time - fall_time, pulses + 1));
    if (step > 4)
      fail($sformatf("tp pulse %0d beyond five steps of %0d", pulses + 1, injections));
    else if (trim !== trial_code(step))
      fail($sformatf("step %0d tried code %0d, expected %0d", step, trim, trial_code(step)));
    if (mode == ByNoise && slot == 0) draw_flips();
    case (mode)
      ByCount: fire = ((slot + step) % injections) < count;
      ByNoise: begin
        fire = $signed({1'b0, trim}) <= target;
        // near the threshold a minority of injections flips
        if ((trim == target || trim == target + 1) && flips[slot]) fire = !fire;
      end
      default: fire = $signed({1'b0, trim}) <= target;
    endcase
    pulses++;
    if (fire) begin
      fires++;
      // every fourth pulse comes late in the window
      if (fires % 4 == 0) delay = 1500 + next_random() % 200;
      else                delay = 20 + next_random() % 1200;
      width = 3 + next_random() % 298;
      #(delay) channel_pulse = 1'b1;
      #(width) channel_pulse = 1'b0;
    end
  end

  // Window length, and trim held while tp is high
  always @(negedge tp) begin
    if (rst_n === 1'b1) begin
      if ($realtime - rise_time != WindowLength)
        fail($sformatf("tp high for %0.1f ns", $realtime - rise_time));
      if (trim !== code_at_rise)
        fail($sformatf("trim moved from %0d to %0d while tp was high", code_at_rise, trim));
    end
    fall_time = $realtime;
  end

  // Stray pulses, 1 us after every third falling tp edge
  always @(negedge tp) begin : stray
    if (strays && rst_n === 1'b1 && pulses % 3 == 0) begin
      #1000 stray_pulse = 1'b1;
      #40   stray_pulse = 1'b0;
    end
  end

  // Search control
  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic configure(input int new_mode, input int new_target, input int new_count,
                           input int new_n, input bit new_strays);
    mode       = new_mode;
    target     = new_target;
    count      = new_count;
    injections = (new_n == 0) ? 1 : new_n;
    strays     = new_strays;
    case (new_mode)
      ByCount: expected = (2 * new_count > injections) ? 31 : 0;
      default: expected = (new_target < 0) ? 0 : (new_target > 31) ? 31 : new_target;
    endcase
    @(negedge clk) n_inj = 3'(new_n);
    pulses = 0;
    fires  = 0;
  endtask

  task automatic wait_done(input string label);
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < WatchdogCycles) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) fail($sformatf("%s: no done after %0d cycles", label, cycles));
  endtask

  task automatic check_result(input string label);
    if (trim !== 5'(expected))
      fail($sformatf("%s: trim %0d, expected %0d", label, trim, expected));
    if (busy !== 1'b0) fail($sformatf("%s: busy %b at done", label, busy));
    if (pulses != 5 * injections)
      fail($sformatf("%s: %0d tp pulses, expected %0d", label, pulses, 5 * injections));
    // Result held, no more pulses
    repeat (30) @(posedge clk);
    if (trim !== 5'(expected) || done !== 1'b1 || busy !== 1'b0 || tp !== 1'b0)
      fail($sformatf("%s: result not held (trim %0d done %b busy %b tp %b)",
                     label, trim, done, busy, tp));
    if (pulses != 5 * injections)
      fail($sformatf("%s: tp pulses after done", label));
  endtask

  // The synchroniser and edge detect take up to four cycles
  task automatic check_started(input string label);
    repeat (4) @(posedge clk);
    if (busy !== 1'b1 || done !== 1'b0 || trim !== 5'd16)
      fail($sformatf("%s: after start busy %b done %b trim %0d", label, busy, done, trim));
  endtask

  task automatic search(input int new_mode, input int new_target, input int new_count,
                        input int new_n, input bit new_strays);
    string label;
    label = $sformatf("mode %0d target %0d count %0d n_inj %0d", new_mode, new_target,
                      new_count, new_n);
    configure(new_mode, new_target, new_count, new_n, new_strays);
    pulse_start();
    check_started(label);
    wait_done(label);
    check_result(label);
  endtask

  task automatic check_reset_values(input string label);
    if (tp !== 1'b0 || trim !== 5'd16 || busy !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: tp %b trim %b busy %b done %b", label, tp, trim, busy, done));
  endtask

  // Test sequence
  initial begin : sequence_of_tests
    int n_value;
    int fired;
    int code;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check_reset_values("after reset");

    // Every target, one injection
    for (code = -1; code <= 31; code++) search(ByTarget, code, 0, 1, 1'b0);

    // Every n_inj, 0 taken as 1, with strays
    for (n_value = 0; n_value <= 7; n_value++) begin
      search(ByTarget, -1, 0, n_value, 1'b1);
      search(ByTarget, 31, 0, n_value, 1'b1);
      search(ByTarget, 16, 0, n_value, 1'b1);
      search(ByTarget, 15, 0, n_value, 1'b1);
      search(ByTarget, int'(next_random() % 31), 0, n_value, 1'b1);
    end

    // Majority: a fixed count of the n_inj injections fires at every step
    for (n_value = 0; n_value <= 7; n_value++)
      for (fired = 0; fired <= ((n_value == 0) ? 1 : n_value); fired++)
        search(ByCount, -1, fired, n_value, 1'b0);

    // Minority flips near the target, six random targets for each n_inj
    for (n_value = 3; n_value <= 7; n_value++)
      repeat (6) search(ByNoise, int'(next_random() % 32), 0, n_value, 1'b1);

    // A start held high starts one search only
    configure(ByTarget, 9, 0, 2, 1'b0);
    @(negedge clk) start = 1'b1;
    check_started("start held");
    wait_done("start held");
    check_result("start held");
    repeat (200) @(posedge clk);
    if (busy !== 1'b0 || pulses != 5 * injections) fail("start held: a second search began");
    @(negedge clk) start = 1'b0;

    // A start during a search is ignored
    configure(ByTarget, 21, 0, 1, 1'b0);
    pulse_start();
    check_started("start during search");
    repeat (300) @(posedge clk);
    pulse_start();
    wait_done("start during search");
    check_result("start during search");

    // Reset during a search, clock running, then a full search
    configure(ByTarget, 31, 0, 3, 1'b0);
    pulse_start();
    wait (pulses == 4);
    #(ClockPeriod * 3.3) rst_n = 1'b0;
    #1 check_reset_values("reset during search");
    repeat (4) @(posedge clk);
    check_reset_values("reset held");
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(posedge clk);
    check_reset_values("reset released");
    search(ByTarget, 6, 0, 3, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

  // Overall bound on simulated time
  initial begin
    #200ms;
    fail("simulation did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
