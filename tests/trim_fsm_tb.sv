`timescale 1ns / 1ps

module trim_fsm_tb;

  localparam real vcal = 0.060;
  localparam real gain_step = 0.03;
  localparam int clock_limit = 48;
  localparam int wait_limit = 100;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       trim_start = 1'b0;
  logic       trim_ovr = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       half;
  logic       cal_en;
  logic       cal_neg;
  logic       trim_done;
  logic [4:0] trim_code;

  trim_fsm dut (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .trim_start(trim_start),
    .trim_ovr(trim_ovr),
    .trim_in(trim_in),
    .cmp(cmp),
    .code(code),
    .half(half),
    .cal_en(cal_en),
    .cal_neg(cal_neg),
    .trim_done(trim_done),
    .trim_code(trim_code)
  );

  always #25 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("fail: %s at %0d ns", what, $time);
    end
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // behavioural amplifier and comparator
  // The gain step shrinks by 1/64 of itself a code, and the trim reads the
  // gain 0.4% low, as in the whole circuit at typical.
  localparam real bend = 1.0 / 64.0;
  localparam real calibration_low = 0.004;
  real g16 = 3.0;
  real offset_out = 0.0;
  real offset_cmp = 0.0;
  int seed = 12345;
  logic [6:0] applied [3];

  function automatic real gain_at(real trial);
    real away = trial - 16.0;
    return g16 + gain_step * (away - 0.5 * bend * away * away);
  endfunction

  function automatic bit comparator(logic [4:0] trial_code, logic trial_half, logic negative);
    real gain, input_step, output_level;
    gain = (1.0 - calibration_low) * gain_at(real'(trial_code) + 0.5 * real'(trial_half));
    input_step = negative ? -vcal : vcal;
    output_level = gain * input_step + offset_out;
    return output_level - 3.0 * input_step + offset_cmp > 0.0;
  endfunction

  // code whose gain is nearest 3.0
  function automatic int nearest_code();
    int best = 0;
    for (int c = 1; c < 32; c++)
      if (magnitude(gain_at(real'(c)) - 3.0) < magnitude(gain_at(real'(best)) - 3.0)) best = c;
    return best;
  endfunction

  // A cycle's answer is valid only when code, half and cal_neg have not
  // changed over the last two edges, so an early read gets a random bit.
  always @(posedge clk) begin
    bit answer;
    #1;
    applied[2] = applied[1];
    applied[1] = applied[0];
    applied[0] = {code, half, cal_neg};
    if (applied[0] === applied[1] && applied[1] === applied[2])
      answer = comparator(code, half, cal_neg);
    else
      answer = 1'($random(seed) & 1);
    #39 cmp = answer;
  end

  // readback monitor
  int readback_errors = 0;
  always @(negedge clk)
    if (trim_code !== code) readback_errors++;

  // reference search and result
  function automatic int search_result(logic negative);
    int result = 0;
    for (int h = 1; h < 64; h++)
      if (comparator(5'(h >> 1), 1'(h & 1), negative) == negative) result = h;
    return result;
  endfunction

  // mean of the two crossings less the curvature term, in 1/512 code
  function automatic int combined_code(int first, int second);
    int gap = first > second ? first - second : second - first;
    int scaled = (first + second + 1) * 128 - (gap * gap) / 4;
    int value = scaled < 0 ? 0 : scaled / 512;
    return value > 31 ? 31 : value;
  endfunction

  // one trim
  int clocks_min = 1000;
  int clocks_max = 0;

  task automatic run_trim(input bit hold, output int clocks, output int first_clocks,
                          output int second_clocks);
    clocks = 0;
    first_clocks = 0;
    second_clocks = 0;
    @(negedge clk);
    trim_start = 1'b1;
    while (clocks < wait_limit) begin
      @(posedge clk);
      clocks++;
      #2;
      if (clocks == 2 && !hold) trim_start = 1'b0;
      if (cal_en && !cal_neg) first_clocks++;
      if (cal_en && cal_neg) second_clocks++;
      if (trim_done) break;
    end
    if (clocks < clocks_min) clocks_min = clocks;
    if (clocks > clocks_max) clocks_max = clocks;
  endtask

  task automatic trim_and_check(input string what, output int result);
    int clocks, first_clocks, second_clocks, expected;
    run_trim(1'b0, clocks, first_clocks, second_clocks);
    expected = combined_code(search_result(1'b0), search_result(1'b1));
    result = code;
    check(trim_done === 1'b1, {what, ": trim done"});
    check(clocks <= clock_limit, $sformatf("%s: %0d clocks", what, clocks));
    check(first_clocks == 18 && second_clocks == 18,
          $sformatf("%s: searches of %0d and %0d clocks", what, first_clocks, second_clocks));
    check(code == 5'(expected), $sformatf("%s: code %0d, expected %0d", what, code, expected));
    check(cal_en === 1'b0 && cal_neg === 1'b0 && half === 1'b0, {what, ": idle after trim"});
  endtask

  task automatic set_crossing(input real crossing);
    g16 = 3.0;
    g16 = 6.0 - gain_at(crossing);
  endtask

  // $isunknown of a concatenation misreports in Icarus 13, so a reduction xor is used
  function automatic bit outputs_known();
    return (^{code, half, cal_en, cal_neg, trim_done, trim_code}) !== 1'bx;
  endfunction

  // sweep
  real out_offsets [5] = '{-0.012, -0.004, 0.0, 0.005, 0.014};
  real cmp_offsets [2] = '{-0.003, 0.002};
  logic [4:0] override_values [5] = '{5'd0, 5'd31, 5'd7, 5'd22, 5'd13};

  task automatic sweep();
    int trims = 0;
    int worst = 0;
    real error_combined = 0.0;
    real error_first = 0.0;
    real error_second = 0.0;
    foreach (out_offsets[i]) foreach (cmp_offsets[j]) begin
      real shift, crossing;
      offset_out = out_offsets[i];
      offset_cmp = cmp_offsets[j];
      shift = (offset_out + offset_cmp) / vcal / gain_step;
      if (shift < 0.0) shift = -shift;
      for (int step = 0; step < 200; step++) begin
        int result, ideal, first, second;
        crossing = shift + 0.6 + 0.173 * step;
        if (crossing > 30.4 - shift) break;
        set_crossing(crossing);
        first = search_result(1'b0);
        second = search_result(1'b1);
        trim_and_check($sformatf("crossing %.3f, offsets %.3f %.3f", crossing, offset_out, offset_cmp),
                       result);
        ideal = nearest_code();
        if (result - ideal > worst) worst = result - ideal;
        if (ideal - result > worst) worst = ideal - result;
        check(result - ideal <= 1 && ideal - result <= 1,
              $sformatf("crossing %.3f: code %0d against nearest %0d", crossing, result, ideal));
        error_combined += magnitude(real'(result) - crossing);
        error_first += magnitude(real'((first + 1) >> 1) - crossing);
        error_second += magnitude(real'((second + 1) >> 1) - crossing);
        trims++;
      end
    end
    error_combined /= trims;
    error_first /= trims;
    error_second /= trims;
    $display("sweep: %0d trims, worst %0d code from nearest", trims, worst);
    $display("mean error in codes: combined %.3f, search one %.3f, search two %.3f",
             error_combined, error_first, error_second);
    check(trims > 300, "sweep size");
    check(error_combined < error_first && error_combined < error_second, "mean better than one search");
  endtask

  initial begin
    int result, stored, clocks, first_clocks, second_clocks;

    // reset with known inputs and no clock edge
    #2 rst_n = 1'b0;
    #1;
    check(outputs_known(), "known outputs in reset");
    check(code == 5'd16 && half == 1'b0 && cal_en == 1'b0 && cal_neg == 1'b0 && trim_done == 1'b0,
          "reset values");
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #2;
    check(outputs_known(), "known outputs after reset");
    check(code == 5'd16 && trim_code == 5'd16 && cal_en == 1'b0, "idle after reset");

    sweep();

    // range ends
    offset_out = 0.004;
    offset_cmp = -0.001;
    set_crossing(40.0);
    trim_and_check("gain low at every code", result);
    check(result == 31, "top code");
    set_crossing(-9.0);
    trim_and_check("gain high at every code", result);
    check(result == 0, "bottom code");

    // override and readback
    set_crossing(9.4);
    trim_and_check("before override", stored);
    foreach (override_values[i]) begin
      @(negedge clk);
      trim_ovr = 1'b1;
      trim_in = override_values[i];
      #1;
      check(code == trim_in && trim_code == trim_in && half == 1'b0, $sformatf("override %0d", trim_in));
    end
    trim_in = 5'd31;
    repeat (3) @(posedge clk);
    #1;
    check(code == 5'd31 && trim_code == 5'd31, "override held");
    @(negedge clk);
    trim_ovr = 1'b0;
    #1;
    check(code == 5'(stored) && trim_code == 5'(stored), "stored code after override");

    // override in a trim
    @(negedge clk);
    trim_start = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk);
    trim_start = 1'b0;
    trim_ovr = 1'b1;
    trim_in = 5'd9;
    for (int i = 0; i < 12; i++) begin
      @(posedge clk);
      #2;
      check(cal_en === 1'b1 && code == 5'd9 && trim_code == 5'd9 && half === 1'b0, "override in a trim");
    end
    @(negedge clk);
    trim_ovr = 1'b0;
    for (int i = 0; i < wait_limit && !trim_done; i++) @(posedge clk);
    #2;
    check(trim_done === 1'b1, "trim done after override");
    trim_and_check("after override in a trim", stored);

    // power-down abort in search two
    set_crossing(23.7);
    @(negedge clk);
    trim_start = 1'b1;
    repeat (25) @(posedge clk);
    #2;
    check(cal_en && cal_neg, "search two running");
    @(negedge clk);
    pd = 1'b1;
    trim_start = 1'b0;
    @(posedge clk);
    #2;
    check(cal_en === 1'b0 && cal_neg === 1'b0 && trim_done === 1'b0 && half === 1'b0,
          "abort in search two");
    check(code == 5'(stored), "stored code kept on abort");

    // idle while powered down
    for (int i = 0; i < 4; i++) begin
      @(negedge clk) trim_start = 1'b1;
      @(posedge clk);
      #2;
      check(cal_en === 1'b0 && trim_done === 1'b0 && code == 5'(stored), "idle in power-down");
      @(negedge clk) trim_start = 1'b0;
      @(posedge clk);
    end

    // start held over power-down release
    @(negedge clk) trim_start = 1'b1;
    @(negedge clk) pd = 1'b0;
    repeat (3) @(posedge clk);
    #2;
    check(cal_en === 1'b0, "no start without a rising edge");
    @(negedge clk) trim_start = 1'b0;

    // power-down abort in search one
    set_crossing(5.2);
    @(negedge clk);
    trim_start = 1'b1;
    repeat (7) @(posedge clk);
    #2;
    check(cal_en && !cal_neg, "search one running");
    @(negedge clk);
    pd = 1'b1;
    @(posedge clk);
    #2;
    check(cal_en === 1'b0 && cal_neg === 1'b0 && trim_done === 1'b0 && code == 5'(stored),
          "abort in search one");
    @(negedge clk);
    pd = 1'b0;
    trim_start = 1'b0;

    // full trim after abort
    trim_and_check("after abort", result);

    // start held high after done
    run_trim(1'b1, clocks, first_clocks, second_clocks);
    check(trim_done === 1'b1 && code == 5'(result), "trim with held start");
    repeat (6) @(posedge clk);
    #2;
    check(cal_en === 1'b0 && trim_done === 1'b1, "held start gives one trim");
    @(negedge clk) trim_start = 1'b0;

    // asynchronous reset in search one
    set_crossing(27.1);
    @(negedge clk);
    trim_start = 1'b1;
    repeat (9) @(posedge clk);
    #13 rst_n = 1'b0;
    #1;
    check(outputs_known(), "known outputs after reset in a trim");
    check(code == 5'd16 && half == 1'b0 && cal_en == 1'b0 && cal_neg == 1'b0 && trim_done == 1'b0,
          "reset values in a trim");
    trim_start = 1'b0;
    @(negedge clk) rst_n = 1'b1;

    check(readback_errors == 0, $sformatf("%0d readback errors", readback_errors));
    $display("clocks per trim: %0d to %0d", clocks_min, clocks_max);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
