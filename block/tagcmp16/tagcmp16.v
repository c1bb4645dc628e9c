// tagcmp16: the 16-bit DP comparator, the reference comparator and the FO4 load on each output
module tagcmp16 (CLK, A, D, D_N, MISS, MISS_N, MISS_REF, MISS_REF_N);
  input CLK;
  input [15:0] A;
  input [15:0] D;
  input [15:0] D_N;
  output MISS;
  output [3:0] MISS_N;
  output MISS_REF;
  output [3:0] MISS_REF_N;

  wire PCLK;
  wire E;
  wire VP;
  wire PCLK_REF;
  wire [3:0] E_REF;

  agdomi__pchbuf_8 pchbuf (.A(CLK), .X(PCLK));

  // leaf k compares tag bits 2k and 2k+1
  agdomi__dpleaf4_1 leaf0 (.A0(A[0]), .A1(A[1]), .CLK(PCLK), .D0(D[0]), .D0_N(D_N[0]), .D1(D[1]), .D1_N(D_N[1]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf1 (.A0(A[2]), .A1(A[3]), .CLK(PCLK), .D0(D[2]), .D0_N(D_N[2]), .D1(D[3]), .D1_N(D_N[3]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf2 (.A0(A[4]), .A1(A[5]), .CLK(PCLK), .D0(D[4]), .D0_N(D_N[4]), .D1(D[5]), .D1_N(D_N[5]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf3 (.A0(A[6]), .A1(A[7]), .CLK(PCLK), .D0(D[6]), .D0_N(D_N[6]), .D1(D[7]), .D1_N(D_N[7]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf4 (.A0(A[8]), .A1(A[9]), .CLK(PCLK), .D0(D[8]), .D0_N(D_N[8]), .D1(D[9]), .D1_N(D_N[9]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf5 (.A0(A[10]), .A1(A[11]), .CLK(PCLK), .D0(D[10]), .D0_N(D_N[10]), .D1(D[11]), .D1_N(D_N[11]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf6 (.A0(A[12]), .A1(A[13]), .CLK(PCLK), .D0(D[12]), .D0_N(D_N[12]), .D1(D[13]), .D1_N(D_N[13]), .VP(VP), .E(E));
  agdomi__dpleaf4_1 leaf7 (.A0(A[14]), .A1(A[15]), .CLK(PCLK), .D0(D[14]), .D0_N(D_N[14]), .D1(D[15]), .D1_N(D_N[15]), .VP(VP), .E(E));
  agdomi__dpmerge_1 merge (.CLK(PCLK), .E(E), .VP(VP));
  agdomi__hsinv_4 hsinv (.A(E), .Y(MISS));

  // FO4 load of the delay bench
  sky130_fd_sc_hd__inv_1 load0 (.A(MISS), .Y(MISS_N[0]));
  sky130_fd_sc_hd__inv_1 load1 (.A(MISS), .Y(MISS_N[1]));
  sky130_fd_sc_hd__inv_1 load2 (.A(MISS), .Y(MISS_N[2]));
  sky130_fd_sc_hd__inv_1 load3 (.A(MISS), .Y(MISS_N[3]));

  // reference comparator: ref k compares tag bits 4k to 4k+3
  agdomi__pchbuf_8 pchbuf_ref (.A(CLK), .X(PCLK_REF));
  agdomi__cdcmp4_1 ref0 (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .CLK(PCLK_REF), .D0(D[0]), .D0_N(D_N[0]), .D1(D[1]), .D1_N(D_N[1]), .D2(D[2]), .D2_N(D_N[2]), .D3(D[3]), .D3_N(D_N[3]), .E(E_REF[0]));
  agdomi__cdcmp4_1 ref1 (.A0(A[4]), .A1(A[5]), .A2(A[6]), .A3(A[7]), .CLK(PCLK_REF), .D0(D[4]), .D0_N(D_N[4]), .D1(D[5]), .D1_N(D_N[5]), .D2(D[6]), .D2_N(D_N[6]), .D3(D[7]), .D3_N(D_N[7]), .E(E_REF[1]));
  agdomi__cdcmp4_1 ref2 (.A0(A[8]), .A1(A[9]), .A2(A[10]), .A3(A[11]), .CLK(PCLK_REF), .D0(D[8]), .D0_N(D_N[8]), .D1(D[9]), .D1_N(D_N[9]), .D2(D[10]), .D2_N(D_N[10]), .D3(D[11]), .D3_N(D_N[11]), .E(E_REF[2]));
  agdomi__cdcmp4_1 ref3 (.A0(A[12]), .A1(A[13]), .A2(A[14]), .A3(A[15]), .CLK(PCLK_REF), .D0(D[12]), .D0_N(D_N[12]), .D1(D[13]), .D1_N(D_N[13]), .D2(D[14]), .D2_N(D_N[14]), .D3(D[15]), .D3_N(D_N[15]), .E(E_REF[3]));
  sky130_fd_sc_hd__nand4_2 nand_ref (.A(E_REF[0]), .B(E_REF[1]), .C(E_REF[2]), .D(E_REF[3]), .Y(MISS_REF));

  // FO4 load of the delay bench
  sky130_fd_sc_hd__inv_1 ref_load0 (.A(MISS_REF), .Y(MISS_REF_N[0]));
  sky130_fd_sc_hd__inv_1 ref_load1 (.A(MISS_REF), .Y(MISS_REF_N[1]));
  sky130_fd_sc_hd__inv_1 ref_load2 (.A(MISS_REF), .Y(MISS_REF_N[2]));
  sky130_fd_sc_hd__inv_1 ref_load3 (.A(MISS_REF), .Y(MISS_REF_N[3]));
endmodule
