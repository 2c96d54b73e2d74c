// Test case for rovecrl.block: two lanes of four ECRL buffer stages, two
// instances on every phase row; after phase 2 the lanes cross (lane a's
// second stage drives lane b's third, and lane b's drives lane a's), so
// routes run between the two cells of a row and across rows.
module ecrl_lanes2 (A, AB, B, BB, PCLK1, PCLK2, PCLK3, PCLK4, YA, YAB, YB, YBB);
  input A, AB, B, BB, PCLK1, PCLK2, PCLK3, PCLK4;
  output YA, YAB, YB, YBB;
  wire a1, a1b, a2, a2b, a3, a3b, b1, b1b, b2, b2b, b3, b3b;
  (* phase = 1 *) ecrl_buf lane_a_st1 (.IN(A),   .INB(AB),  .OUT(a1), .OUTB(a1b), .PCLK(PCLK1));
  (* phase = 1 *) ecrl_buf lane_b_st1 (.IN(B),   .INB(BB),  .OUT(b1), .OUTB(b1b), .PCLK(PCLK1));
  (* phase = 2 *) ecrl_buf lane_a_st2 (.IN(a1),  .INB(a1b), .OUT(a2), .OUTB(a2b), .PCLK(PCLK2));
  (* phase = 2 *) ecrl_buf lane_b_st2 (.IN(b1),  .INB(b1b), .OUT(b2), .OUTB(b2b), .PCLK(PCLK2));
  (* phase = 3 *) ecrl_buf lane_a_st3 (.IN(b2),  .INB(b2b), .OUT(a3), .OUTB(a3b), .PCLK(PCLK3));
  (* phase = 3 *) ecrl_buf lane_b_st3 (.IN(a2),  .INB(a2b), .OUT(b3), .OUTB(b3b), .PCLK(PCLK3));
  (* phase = 4 *) ecrl_buf lane_a_st4 (.IN(a3),  .INB(a3b), .OUT(YA), .OUTB(YAB), .PCLK(PCLK4));
  (* phase = 4 *) ecrl_buf lane_b_st4 (.IN(b3),  .INB(b3b), .OUT(YB), .OUTB(YBB), .PCLK(PCLK4));
endmodule
