`timescale 1ns / 1ps

module decimator_replay;
  localparam int MaxClocks = 1 << 16;

  // the fdc bits change this long after the rising edge at the clk pin
  localparam realtime FdcDelay = 0.45ns;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] fdc_a = '0;
  logic [4:0] fdc_b = '0;
  logic [12:0] dout;
  logic dout_valid;
  logic [9:0] bits [MaxClocks];
  int clocks;
  int words;
  string bits_file;
  string words_file;

  decimator dut (.clk, .rst_n, .fdc_a, .fdc_b, .dout, .dout_valid);

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("words=%s", words_file) ||
        !$value$plusargs("clocks=%d", clocks)) begin
      $display("replay error: +bits, +words and +clocks are needed");
      $fatal(1);
    end
    $readmemb(bits_file, bits, 0, clocks - 1);
    words = $fopen(words_file, "w");

    // release reset away from the active edge
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    for (int k = 0; k < clocks; k++) begin
      @(posedge clk);
      if ($isunknown(bits[k])) begin
        $display("replay error: clock %0d has no bits", k);
        $fatal(1);
      end
      #(FdcDelay) {fdc_a, fdc_b} = bits[k];
    end
    repeat (3) @(negedge clk);
    $fclose(words);
    $finish;
  end

  always @(posedge clk) begin
    if (rst_n && dout_valid) begin
      if ($isunknown(dout)) begin
        $display("replay error: unknown word");
        $fatal(1);
      end
      $fdisplay(words, "%0d", $signed(dout));
    end
  end
endmodule
