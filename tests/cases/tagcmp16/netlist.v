// two row cells and two loads
module sample (CLK, E, PCLK, MISS, MISS_N);
  input CLK, E;
  output PCLK, MISS;
  output [1:0] MISS_N;
  wire unused;

  agdomi__pchbuf_8 pchbuf (.A(CLK), .X(PCLK));
  agdomi__hsinv_4 hsinv (
    .A(E),
    .Y(MISS)
  );
  /* loads */
  nokit__inv_1 load0 (.A(MISS), .Y(MISS_N[0]));
  nokit__inv_1 load1 (.A(MISS), .Y(MISS_N[1]));
endmodule
