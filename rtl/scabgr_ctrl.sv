// Serial test port of scabgr. SDI shifts into an 8-bit register toward the MSB
// on each rising edge of SCK, and SDO is that register's MSB. With SLATCH high
// at the edge, the shift register is copied into the test register instead.
// RST_N clears both registers asynchronously, which leaves the macro in normal mode.

// A 1 ns precision is kept for d_cosim: ngspice may step back by a fraction of a
// nanosecond after Icarus has advanced, and the shim flags any larger reversal.
`timescale 1ns / 1ns

module scabgr_ctrl (
    input  logic       sck,
    input  logic       sdi,
    input  logic       slatch,
    input  logic       rst_n,
    output logic       sdo,
    output logic [1:0] sel,
    output logic       trim_ovr,
    output logic [3:0] trim_val,
    output logic       su_off
);

  logic [7:0] shift_word;
  logic [7:0] test_word;

  always_ff @(posedge sck or negedge rst_n) begin
    if (!rst_n) begin
      shift_word <= 8'h00;
      test_word  <= 8'h00;
    end else if (slatch) begin
      test_word <= shift_word;
    end else begin
      shift_word <= {shift_word[6:0], sdi};
    end
  end

  assign sdo      = shift_word[7];
  assign sel      = test_word[1:0];
  assign trim_ovr = test_word[2];
  assign trim_val = test_word[6:3];
  assign su_off   = test_word[7];

endmodule
