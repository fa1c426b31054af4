// Self-checking testbench of sinc3: one case file against the reference's words
`timescale 1ns / 1ps

module sinc3_tb;

  localparam realtime HALF_PERIOD = 244.140625;  // 2.048 MHz
  localparam int RESET_CLOCKS = 5;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               din = 1'bx;
  logic signed [21:0] dout;
  logic               valid;

  sinc3 dut (.clk, .rst_n, .din, .dout, .valid);

  always #HALF_PERIOD clk = ~clk;

  // stimulus and expected words
  logic  stream[$];
  int    expected[$];
  string bits_file, expected_file;
  int    restart_at;

  task automatic read_bits(input string path);
    int    fd, bit_value, line_number;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line.len() >= 2 && line.substr(0, 1) == "//") continue;
      if ($sscanf(line, "%b", bit_value) != 1 || bit_value > 1)
        $fatal(1, "%s:%0d: not a bit: %s", path, line_number, line);
      stream.push_back(bit_value[0]);
    end
    $fclose(fd);
  endtask

  task automatic read_words(input string path);
    int    fd, word, line_number;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if ($sscanf(line, "%d", word) != 1)
        $fatal(1, "%s:%0d: not a word: %s", path, line_number, line);
      expected.push_back(word);
    end
    $fclose(fd);
  endtask

  // checks at every falling edge, between the DUT's updates
  int compared = 0;
  int mismatches = 0;
  int unknowns = 0;
  bit reset_seen = 1'b0;

  task automatic check_outputs();
    if (!reset_seen) return;
    unknowns += $countbits({dout, valid}, 1'bx, 1'bz);
    if (valid === 1'b1) begin
      if (compared >= expected.size()) begin
        mismatches++;
        $display("word %0d: %0d, none expected", compared, dout);
      end else if ($isunknown(dout) || int'(dout) != expected[compared]) begin
        mismatches++;
        $display("word %0d: %0d, expected %0d", compared, dout, expected[compared]);
      end
      compared++;
    end
  endtask

  task automatic hold_reset();
    rst_n = 1'b0;
    din = 1'bx;
    reset_seen = 1'b1;
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      check_outputs();
    end
  endtask

  task automatic play(input int count);
    for (int i = 0; i < count; i++) begin
      if (i == 0) rst_n = 1'b1;
      din = stream[i];
      @(negedge clk);
      check_outputs();
    end
  endtask

  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("expected=%s", expected_file)) $fatal(1, "no +expected=FILE");
    if (!$value$plusargs("restart=%d", restart_at)) restart_at = 0;
    read_bits(bits_file);
    read_words(expected_file);
    if (stream.size() == 0) $fatal(1, "%s holds no bits", bits_file);
    if (restart_at >= stream.size()) $fatal(1, "restart at %0d is past the stream", restart_at);

    // a stretch of the stream, then reset again and the whole stream
    #(HALF_PERIOD / 2);
    hold_reset();
    if (restart_at > 0) begin
      play(restart_at);
      hold_reset();
    end
    play(stream.size());

    if (compared != expected.size()) begin
      $display("%0d words compared, %0d expected", compared, expected.size());
      mismatches += (compared > expected.size()) ? 0 : expected.size() - compared;
    end
    $display("words = %0d", compared);
    $display("failures = %0d", mismatches);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
