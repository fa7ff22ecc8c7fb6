`timescale 1ns / 1ps

module decimator_bench;
  localparam int Ratio = 25;
  localparam int MaxClocks = 1 << 15;

  // the fdc bits change this long after the rising edge at the clk pin
  localparam realtime FdcDelay = 0.45ns;

  // reference latency in clocks since reset release: the first word, and the integrator
  // sample that the newest comb stage reads
  localparam int FirstWord = Ratio;
  localparam int SampleDelay = 56;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] fdc_a = '0;
  logic [4:0] fdc_b = '0;
  logic [12:0] dout;
  logic dout_valid;

  int failures = 0;
  int unknown_outputs = 0;
  int words = 0;
  int clocks = 0;
  bit released = 1'b0;
  logic [31:0] state = 32'd1;

  // reference state
  int since_release = 0;
  longint first_sum = 0;
  longint second_sum = 0;
  longint history [MaxClocks];
  logic [4:0] last_a = '0;
  logic [4:0] last_b = '0;

  // the taps that the fdc bits carry; the stimulus gives edges, which toggle them
  logic [9:0] taps = '0;

  decimator dut (.clk, .rst_n, .fdc_a, .fdc_b, .dout, .dout_valid);

  always #2 clk = ~clk;

  function automatic int popcount(input logic [4:0] bits);
    int count = 0;
    for (int k = 0; k < 5; k++) count += int'(bits[k]);
    return count;
  endfunction

  // xorshift32, the same sequence in any simulator
  function automatic logic [31:0] next_state(input logic [31:0] value);
    logic [31:0] word = value;
    word ^= word << 13;
    word ^= word >> 17;
    word ^= word << 5;
    return word;
  endfunction

  function automatic longint sample_at(input int index);
    return (index > 0) ? history[index] : 0;
  endfunction

  // reference: wide integrators, a sample every Ratio clocks, two combs
  always @(posedge clk) begin
    if (!rst_n) begin
      since_release = 0;
      first_sum = 0;
      second_sum = 0;
      last_a = '0;
      last_b = '0;
    end else begin
      since_release++;
      clocks++;
      // an edge is a tap that differs from the read before
      first_sum += longint'(popcount(fdc_a ^ last_a)) - longint'(popcount(fdc_b ^ last_b));
      last_a = fdc_a;
      last_b = fdc_b;
      second_sum += first_sum;
      history[since_release] = second_sum;
    end
  end

  // judged mid-cycle, away from both edges
  always @(negedge clk) begin
    if (!rst_n) begin
      if (released && dout_valid !== 1'b0) begin
        failures++;
        $display("clock %0d: dout_valid is %b under reset", clocks, dout_valid);
      end
    end else begin
      for (int k = 0; k < 13; k++) if (dout[k] !== 1'b0 && dout[k] !== 1'b1) unknown_outputs++;
      if (dout_valid !== 1'b0 && dout_valid !== 1'b1) unknown_outputs++;
      check_word();
    end
  end

  task automatic check_word;
    bit due;
    longint expected;
    due = since_release >= FirstWord && (since_release - FirstWord) % Ratio == 0;
    expected = sample_at(since_release - SampleDelay) - 2 * sample_at(since_release - SampleDelay - Ratio)
               + sample_at(since_release - SampleDelay - 2 * Ratio);
    if (dout_valid !== due) begin
      failures++;
      $display("clock %0d: dout_valid %b, expected %b", clocks, dout_valid, due);
    end else if (due) begin
      words++;
      if ($isunknown(dout) || longint'($signed(dout)) != expected) begin
        failures++;
        $display("clock %0d: word %0d, expected %0d", clocks, $signed(dout), expected);
      end
    end
  endtask

  // stimulus, one pair of edge vectors a clock, put out as the taps that they toggle
  task automatic drive(input int count, input int pattern);
    logic [9:0] bits;
    for (int k = 0; k < count; k++) begin
      @(posedge clk);
      case (pattern)
        0: bits = 10'b11111_00000;
        1: bits = 10'b00000_11111;
        2: bits = k[0] ? 10'b00000_11111 : 10'b11111_00000;
        3: bits = '0;
        4: bits = '1;
        default: begin
          state = next_state(state);
          bits = state[9:0];
        end
      endcase
      taps ^= bits;
      #(FdcDelay) {fdc_a, fdc_b} = taps;
    end
  endtask

  task automatic reset_for(input int count);
    @(posedge clk);
    #1.3 rst_n = 1'b0;
    repeat (count) @(posedge clk);
    #1 rst_n = 1'b1;
    released = 1'b1;
  endtask

  initial begin
    reset_for(3);

    // directed
    drive(2000, 0);
    drive(2000, 1);
    drive(500, 2);
    drive(300, 3);
    drive(300, 4);

    // random, fixed seeds
    for (int start = 1; start <= 3; start++) begin
      state = 32'(start);
      drive(2000, 5);
    end

    // reset mid-stream
    state = 32'd7;
    drive(1013, 5);
    reset_for(4);
    drive(1000, 5);

    @(negedge clk);
    $display("clocks = %0d", clocks);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
