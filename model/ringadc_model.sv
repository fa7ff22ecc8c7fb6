`timescale 1ns / 1ps

module ringadc_model;
  localparam int A = 0;
  localparam int B = 1;
  localparam int TAPS = 5;
  localparam int COEFFICIENTS = 5;
  localparam real REFERENCE = 0.8;
  localparam real PI = 3.14159265358979323846;
  // the FDC outputs move one TSPC clock-to-q after the rising edge, clear of either capture edge
  localparam real CLOCK_TO_Q = 0.4;

  // run settings, ideal by default
  real clock_hz = 250.0e6;
  real dc = 0.8;
  real amplitude = 0.0;
  real tone_hz = 0.0;
  int seed = 1;
  int words = 0;
  int clocks = 0;
  bit ring_b_silent = 1'b0;
  string words_file = "";
  string counts_file = "";

  // rings: tuning curve in x = vin - 0.8 V (Hz, Hz/V, ...), taps and phase in cycles
  real curve[2][COEFFICIENTS];
  // time constant (s) through which each ring's frequency follows its curve, in x as the curve
  real lag[2][COEFFICIENTS];
  real held[2];
  real rise[2][TAPS];
  real high[2][TAPS];
  real phase[2];
  real common_scale[2];
  // white frequency noise, rms Hz of the frequency held over one clock
  real difference_rms = 0.0;
  real common_rms = 0.0;

  real period;
  real x;
  real difference_noise;
  real common_noise;
  longint clock_index = 0;
  int words_written = 0;
  int words_stream = 0;
  int counts_stream = 0;
  bit running = 1'b0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [TAPS-1:0] first[2];
  logic [TAPS-1:0] second[2];
  logic [TAPS-1:0] fdc_a, fdc_b;
  logic [TAPS-1:0] edges_a, edges_b;
  logic [12:0] dout;
  logic dout_valid;

  decimator dut (.clk, .rst_n, .fdc_a, .fdc_b, .dout, .dout_valid);

  function automatic real frequency(int ring, real x);
    frequency = 0.0;
    for (int k = COEFFICIENTS - 1; k >= 0; k--) frequency = frequency * x + curve[ring][k];
  endfunction

  function automatic real time_constant(int ring, real x);
    time_constant = 0.0;
    for (int k = COEFFICIENTS - 1; k >= 0; k--) time_constant = time_constant * x + lag[ring][k];
    if (time_constant < 0.0) time_constant = 0.0;
  endfunction

  // mean frequency over one clock of a ring that relaxes from held toward its curve at x, which moves held
  // to where the ring ends the clock. x is taken as constant over the clock, so the step is exact.
  function automatic real lagged(int ring, real x);
    real target, tau, decay;
    target = frequency(ring, x);
    tau = time_constant(ring, x);
    if (tau <= 0.0) begin
      lagged = target;
      held[ring] = target;
    end else begin
      decay = $exp(-period / tau);
      lagged = target + (held[ring] - target) * tau / period * (1.0 - decay);
      held[ring] = target + (held[ring] - target) * decay;
    end
  endfunction

  function automatic real wrap(real cycles);
    wrap = cycles - $floor(cycles);
  endfunction

  // tap k is high while the phase lies in [rise, rise + high) modulo one cycle
  function automatic logic [TAPS-1:0] taps(int ring);
    for (int k = 0; k < TAPS; k++) taps[k] = wrap(phase[ring] - rise[ring][k]) < high[ring][k];
  endfunction

  function automatic real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // a ring can slow to a stop but never run backwards
  function automatic real rectify(real hertz);
    rectify = hertz > 0.0 ? hertz : 0.0;
  endfunction

  always @(posedge clk) begin
    clock_index++;

    // phase integrators
    x = dc + amplitude * $sin(2.0 * PI * tone_hz * clock_index * period) - REFERENCE;
    difference_noise = difference_rms * normal();
    common_noise = common_rms * normal();
    phase[A] = wrap(phase[A] + period * rectify(lagged(A, x) + difference_noise / 2.0 + common_scale[A] * common_noise));
    phase[B] = wrap(phase[B] + period * rectify(lagged(B, x) - difference_noise / 2.0 + common_scale[B] * common_noise));

    // FDC: sampling flip-flop, and its delayed copy on the pins
    for (int ring = A; ring <= B; ring++) begin
      first[ring] <= #(CLOCK_TO_Q) taps(ring);
      second[ring] <= #(CLOCK_TO_Q) first[ring];
    end
  end

  assign fdc_a = second[A];
  assign fdc_b = ring_b_silent ? '0 : second[B];

  // outputs
  always @(negedge clk) begin
    if (running && counts_stream != 0 && clock_index >= 1 && clock_index <= clocks) begin
      // the edges of the clock just ended, from the sampler and its copy; the decimator takes the same
      // count a clock later, from two reads of the pins. icarus miscounts $countones of an expression
      // passed to $fdisplay, so the edges go through a variable.
      edges_a = first[A] ^ second[A];
      edges_b = ring_b_silent ? '0 : first[B] ^ second[B];
      $fdisplay(counts_stream, "%0d %0d", $countones(edges_a), $countones(edges_b));
    end
  end

  always @(posedge clk) begin
    if (running && rst_n && dout_valid && words_stream != 0 && words_written < words) begin
      if ($isunknown(dout)) begin
        $display("model error: unknown word");
        $fatal(1);
      end
      $fdisplay(words_stream, "%0d", $signed(dout));
      words_written++;
    end
    if (words > 0 && clock_index > 64 * (words + 8)) begin
      $display("model error: dout_valid came %0d times in %0d clocks", words_written, clock_index);
      $fatal(1);
    end
  end

  // settings
  function automatic real setting(string name, real value);
    real given;
    setting = $value$plusargs({name, "=%g"}, given) ? given : value;
  endfunction

  initial begin
    for (int k = 0; k < TAPS; k++) begin
      rise[A][k] = (2.0 * k / TAPS) - $floor(2.0 * k / TAPS);
      high[A][k] = 0.5;
      rise[B][k] = rise[A][k];
      high[B][k] = 0.5;
    end
    curve = '{'{55.0e6, 150.0e6, 0.0, 0.0, 0.0}, '{55.0e6, -150.0e6, 0.0, 0.0, 0.0}};
    lag = '{'{0.0, 0.0, 0.0, 0.0, 0.0}, '{0.0, 0.0, 0.0, 0.0, 0.0}};
    phase = '{0.0, 0.25};
    common_scale = '{1.0, 1.0};

    clock_hz = setting("clock_hz", clock_hz);
    dc = setting("dc", dc);
    amplitude = setting("amplitude", amplitude);
    tone_hz = setting("tone_hz", tone_hz);
    difference_rms = setting("difference_rms", difference_rms);
    common_rms = setting("common_rms", common_rms);
    for (int ring = A; ring <= B; ring++) begin
      string name;
      name = ring == A ? "a" : "b";
      phase[ring] = wrap(setting({"phase_", name}, phase[ring]));
      common_scale[ring] = setting({"common_scale_", name}, common_scale[ring]);
      for (int k = 0; k < COEFFICIENTS; k++) curve[ring][k] = setting($sformatf("curve_%s%0d", name, k), curve[ring][k]);
      for (int k = 0; k < COEFFICIENTS; k++) lag[ring][k] = setting($sformatf("lag_%s%0d", name, k), lag[ring][k]);
      for (int k = 0; k < TAPS; k++) begin
        rise[ring][k] = wrap(setting($sformatf("rise_%s%0d", name, k), rise[ring][k]));
        high[ring][k] = setting($sformatf("high_%s%0d", name, k), high[ring][k]);
      end
    end
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("words_file=%s", words_file));
    void'($value$plusargs("counts_file=%s", counts_file));
    ring_b_silent = $test$plusargs("ring_b_silent");

    if (clock_hz <= 0.0 || (words <= 0 && clocks <= 0)) begin
      $display("model error: clock_hz must be positive and words or clocks given");
      $fatal(1);
    end
    if ((words > 0 && words_file == "") || (clocks > 0 && counts_file == "")) begin
      $display("model error: words need +words_file and clocks need +counts_file");
      $fatal(1);
    end
    period = 1.0 / clock_hz;
    if (words > 0) words_stream = $fopen(words_file, "w");
    if (clocks > 0) counts_stream = $fopen(counts_file, "w");
    if ((words > 0 && words_stream == 0) || (clocks > 0 && counts_stream == 0)) begin
      $display("model error: an output file cannot be opened");
      $fatal(1);
    end

    // the FDC starts from the taps at the initial phase, so its first count is zero, and each ring
    // starts settled on its curve at the first input
    for (int ring = A; ring <= B; ring++) begin
      held[ring] = frequency(ring, dc - REFERENCE);
      first[ring] = taps(ring);
      second[ring] = first[ring];
    end
    running = 1'b1;
  end

  // clock, with reset released a quarter period after a rising edge
  initial begin
    wait (running);
    forever #(0.5e9 / clock_hz) clk = ~clk;
  end

  initial begin
    wait (running);
    repeat (2) @(posedge clk);
    #(0.25e9 / clock_hz) rst_n = 1'b1;
    wait (words_written >= words && clock_index > clocks);
    @(negedge clk);
    if (words_stream != 0) $fclose(words_stream);
    if (counts_stream != 0) $fclose(counts_stream);
    $finish;
  end
endmodule
