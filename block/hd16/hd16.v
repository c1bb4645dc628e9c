module hd16(input [15:0] A, input [15:0] D, output MISS);
  assign MISS = |(A ^ D);
endmodule
