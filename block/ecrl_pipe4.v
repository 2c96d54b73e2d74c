// Four-stage ECRL buffer pipeline: stage k runs on power clock PCLKk, and the
// phase attribute puts it in row k of the block (rovecrl/netlist.py).
// VSS is not listed on the cells: the flow ties the template's rails.
module ecrl_pipe4 (IN, INB, OUT, OUTB, PCLK1, PCLK2, PCLK3, PCLK4);
  input IN, INB, PCLK1, PCLK2, PCLK3, PCLK4;
  output OUT, OUTB;
  wire d1, d1b, d2, d2b, d3, d3b;
  (* phase = 1 *) ecrl_buf s1 (.IN(IN), .INB(INB), .OUT(d1), .OUTB(d1b), .PCLK(PCLK1));
  (* phase = 2 *) ecrl_buf s2 (.IN(d1), .INB(d1b), .OUT(d2), .OUTB(d2b), .PCLK(PCLK2));
  (* phase = 3 *) ecrl_buf s3 (.IN(d2), .INB(d2b), .OUT(d3), .OUTB(d3b), .PCLK(PCLK3));
  (* phase = 4 *) ecrl_buf s4 (.IN(d3), .INB(d3b), .OUT(OUT), .OUTB(OUTB), .PCLK(PCLK4));
endmodule
