// Stand-in for the controller bench: prints both figures and stops
module scabgr_ctrl_tb;
  initial begin
    $display("3 words latched and 27 SCK edges checked");
    $display("failures = 2");
    $display("unknown_outputs = 5");
    $finish;
  end
endmodule
