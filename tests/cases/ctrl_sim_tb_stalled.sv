// Stand-in for the controller bench: runs out of events before printing
module scabgr_ctrl_tb;
  logic done = 1'b0;
  initial begin
    wait (done);
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $finish;
  end
endmodule
