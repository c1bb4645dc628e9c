// tagcmp16, first release: precharge clock driver and the MISS output stage
module tagcmp16 (CLK, E, PCLK, MISS, MISS_N);
  input CLK;
  input E;
  output PCLK;
  output MISS;
  output [3:0] MISS_N;

  agdomi__pchbuf_8 pchbuf (.A(CLK), .X(PCLK));
  agdomi__hsinv_4 hsinv (.A(E), .Y(MISS));

  // FO4 load of the delay bench
  sky130_fd_sc_hd__inv_1 load0 (.A(MISS), .Y(MISS_N[0]));
  sky130_fd_sc_hd__inv_1 load1 (.A(MISS), .Y(MISS_N[1]));
  sky130_fd_sc_hd__inv_1 load2 (.A(MISS), .Y(MISS_N[2]));
  sky130_fd_sc_hd__inv_1 load3 (.A(MISS), .Y(MISS_N[3]));
endmodule
