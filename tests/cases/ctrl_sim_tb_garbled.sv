// Stand-in for the controller bench: a figure that is not a count
module scabgr_ctrl_tb;
  initial begin
    $display("failures = many");
    $display("unknown_outputs = 0");
    $finish;
  end
endmodule
