module heir_trim_search (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(d), .Q(q), .RESET_B(rst_n));
endmodule
