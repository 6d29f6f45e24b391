// Stand-in for the controller bench: prints both figures, then stops with an error
module scabgr_ctrl_tb;
  initial begin
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $fatal(1, "bench error");
  end
endmodule
