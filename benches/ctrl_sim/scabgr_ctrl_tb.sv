// Self-checking testbench of scabgr_ctrl against a reference model of the test word
`timescale 1ns / 1ns

module scabgr_ctrl_tb;

  localparam int HALF_PERIOD = 50;
  localparam int CHECK_DELAY = 25;
  localparam int RANDOM_WORDS = 500;
  localparam int CYCLE_LIMIT = 20000;

  logic       sck = 1'b0;
  logic       sdi = 1'b0;
  logic       slatch = 1'b0;
  logic       rst_n;
  logic       sdo;
  logic [1:0] sel;
  logic       trim_ovr;
  logic [3:0] trim_val;
  logic       su_off;

  scabgr_ctrl dut (
      .sck     (sck),
      .sdi     (sdi),
      .slatch  (slatch),
      .rst_n   (rst_n),
      .sdo     (sdo),
      .sel     (sel),
      .trim_ovr(trim_ovr),
      .trim_val(trim_val),
      .su_off  (su_off)
  );

  int unsigned seed = 32'd1730;
  int failures = 0;
  int unknown_outputs = 0;
  int words_checked = 0;
  int edges_checked = 0;
  int cycles = 0;
  string phase = "power-up";
  int word_index = 0;

  // Reference model

  bit [7:0] model_shift;
  bit [7:0] model_test;

  function automatic void model_reset();
    model_shift = 8'h00;
    model_test  = 8'h00;
  endfunction

  // On a rising SCK the word is copied with SLATCH high, otherwise SDI enters at bit 0.
  function automatic void model_clock(bit data, bit latch);
    if (latch) model_test = model_shift;
    else model_shift = (model_shift << 1) | data;
  endfunction

  function automatic bit [7:0] test_word(int sel_code, int ovr, int val, int start_off);
    return 8'((sel_code & 3) | (ovr & 1) << 2 | (val & 15) << 3 | (start_off & 1) << 7);
  endfunction

  // Checks

  function automatic void mismatch(string where, string output_name, logic [3:0] seen, logic [3:0] expected);
    failures++;
    $display("mismatch, %s word %0d, %s: %s %0h, expected %0h", phase, word_index, where, output_name,
             seen, expected);
  endfunction

  function automatic void compare(string where, string output_name, logic [3:0] seen, logic [3:0] expected);
    if (seen !== expected) mismatch(where, output_name, seen, expected);
  endfunction

  function automatic void check_outputs(string where);
    logic [8:0] outputs = {sdo, sel, trim_ovr, trim_val, su_off};

    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown_outputs++;
    if ($isunknown(outputs))
      $display("unknown output, %s word %0d, %s: sdo %b sel %b trim_ovr %b trim_val %b su_off %b", phase,
               word_index, where, sdo, sel, trim_ovr, trim_val, su_off);

    compare(where, "sdo", 4'(sdo), 4'(model_shift[7]));
    compare(where, "sel", 4'(sel), 4'(model_test[1:0]));
    compare(where, "trim_ovr", 4'(trim_ovr), 4'(model_test[2]));
    compare(where, "trim_val", trim_val, model_test[6:3]);
    compare(where, "su_off", 4'(su_off), 4'(model_test[7]));
  endfunction

  task automatic finish_run();
    $display("%0d words latched and %0d SCK edges checked", words_checked, edges_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  always @(posedge sck) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      failures++;
      $display("timeout after %0d SCK cycles, %s word %0d", CYCLE_LIMIT, phase, word_index);
      finish_run();
    end
  end

  // Stimulus

  // SDI and SLATCH change only at the falling edge, and the outputs are read half
  // way through the high phase.
  task automatic clock_edge(bit data, bit latch);
    sdi = data;
    slatch = latch;
    #HALF_PERIOD sck = 1'b1;
    if (rst_n === 1'b1) model_clock(data, latch);
    #CHECK_DELAY check_outputs(latch ? "latch" : "shift");
    edges_checked++;
    if (latch) words_checked++;
    #(HALF_PERIOD - CHECK_DELAY) sck = 1'b0;
  endtask

  task automatic load_word(bit [7:0] value);
    for (int i = 7; i >= 0; i--) clock_edge(value[i], 1'b0);
    clock_edge(1'b0, 1'b1);
    word_index++;
  endtask

  task automatic load_fields(int sel_code, int ovr, int val, int start_off);
    load_word(test_word(sel_code, ovr, val, start_off));
    compare("fields", "sel", 4'(sel), 4'(sel_code));
    compare("fields", "trim_ovr", 4'(trim_ovr), 4'(ovr));
    compare("fields", "trim_val", trim_val, 4'(val));
    compare("fields", "su_off", 4'(su_off), 4'(start_off));
  endtask

  // Pulse RST_N between edges with SCK low, and read the outputs while it is held.
  task automatic reset_pulse(string where);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    model_reset();
    #1 check_outputs({where, ", reset asserted"});
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    #1 check_outputs({where, ", reset released"});
  endtask

  initial begin

    // Reset before any clock

    // RST_N first goes low after time zero, because a level held low from the start
    // gives Icarus no falling edge and leaves the registers unknown.
    #(HALF_PERIOD / 5) rst_n = 1'b0;
    model_reset();
    #1 check_outputs("reset asserted, no clock yet");
    #1000 check_outputs("reset held 1 us, no clock yet");
    rst_n = 1'b1;
    #1 check_outputs("reset released, no clock yet");
    #(HALF_PERIOD - 1);

    // A latch straight after reset copies the cleared shift register.
    phase = "after reset";
    clock_edge(1'b0, 1'b1);
    repeat (8) clock_edge(1'b0, 1'b0);

    // Reset in the middle of a word, SCK high

    phase = "mid-word reset";
    load_word(8'hFF);
    repeat (5) clock_edge(1'b1, 1'b0);
    sdi = 1'b1;
    #HALF_PERIOD sck = 1'b1;
    model_clock(1'b1, 1'b0);
    #CHECK_DELAY rst_n = 1'b0;
    model_reset();
    #1 check_outputs("reset asserted with SCK high");
    #(HALF_PERIOD - CHECK_DELAY - 1) sck = 1'b0;

    // clocks while reset is held change nothing
    clock_edge(1'b1, 1'b0);
    clock_edge(1'b1, 1'b1);
    clock_edge(1'b1, 1'b0);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    #1 check_outputs("reset released");
    #(HALF_PERIOD / 2 - 1);
    clock_edge(1'b0, 1'b1);
    repeat (8) clock_edge(1'b0, 1'b0);

    // Reset in the middle of a word, SCK low

    load_word(8'hFF);
    repeat (3) clock_edge(1'b1, 1'b0);
    reset_pulse("SCK low");
    clock_edge(1'b0, 1'b1);
    repeat (8) clock_edge(1'b0, 1'b0);

    // Directed words

    phase = "directed";
    load_word(8'h00);
    load_word(8'hFF);
    load_word(8'h00);
    for (int code = 0; code < 4; code++) load_fields(code, 0, 0, 0);
    load_fields(0, 1, 0, 0);
    load_fields(0, 0, -8, 0);
    load_fields(0, 0, 7, 0);
    load_fields(0, 0, -1, 0);
    load_fields(0, 0, 0, 1);
    load_fields(0, 1, -8, 0);
    load_fields(0, 1, 7, 0);
    load_fields(3, 1, -8, 1);
    load_fields(3, 1, 7, 1);
    for (int i = 0; i < 8; i++) load_word(8'(1 << i));
    for (int i = 0; i < 8; i++) load_word(~8'(1 << i));
    load_word(8'hA5);
    load_word(8'h5A);

    // su_off set, then released with the override kept
    load_fields(3, 0, 0, 1);
    load_fields(0, 0, 0, 0);
    load_fields(0, 1, 3, 1);
    load_fields(0, 1, 3, 0);

    // Seeded random words

    phase = "random";
    for (int w = 0; w < RANDOM_WORDS; w++) begin
      int length, latches, reset_at, pick;

      length = 8;
      latches = 1;
      reset_at = -1;
      pick = $urandom(seed) % 8;
      if (pick == 0) length = $urandom(seed) % 8;
      else if (pick == 1) length = 9 + $urandom(seed) % 4;
      if ($urandom(seed) % 4 == 0) latches = 2 + $urandom(seed) % 2;
      if ($urandom(seed) % 32 == 0) reset_at = $urandom(seed) % (length + 1);

      for (int i = 0; i <= length; i++) begin
        if (i == reset_at) reset_pulse("random reset");
        if (i < length) clock_edge(1'($urandom(seed)), 1'b0);
      end
      repeat (latches) clock_edge(1'b0, 1'b1);
      word_index++;
    end

    finish_run();
  end

endmodule
