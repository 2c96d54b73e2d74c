// Four-stage ECRL buffer pipeline with both trigger generators and a tap:
// stage k runs on power clock PCLKk, and the phase attribute puts it in row k
// of the block (rovecrl/netlist.py). A generator sits on the row of the phase
// it outputs on; its other clock (clock_in, three quarters later) is a routed
// pin. VDD is the DC supply of the generators' static gates and of the tap's
// ntap, routed from its port. VSS is not listed on the cells: the flow ties
// the template's rails.
module ecrl_pipe4 (IN, INB, EN1, EN3, OUT, OUTB, TRIG1, TRIG3, TRIG3B, PCLK1, PCLK2, PCLK3, PCLK4, VDD);
  input IN, INB, EN1, EN3, PCLK1, PCLK2, PCLK3, PCLK4;
  output OUT, OUTB, TRIG1, TRIG3, TRIG3B;
  inout VDD;
  wire d1, d1b, d2, d2b, d3, d3b;
  (* phase = 1 *) ecrl_buf s1 (.IN(IN), .INB(INB), .OUT(d1), .OUTB(d1b), .PCLK(PCLK1));
  (* phase = 2 *) ecrl_buf s2 (.IN(d1), .INB(d1b), .OUT(d2), .OUTB(d2b), .PCLK(PCLK2));
  (* phase = 3 *) ecrl_buf s3 (.IN(d2), .INB(d2b), .OUT(d3), .OUTB(d3b), .PCLK(PCLK3));
  (* phase = 4 *) ecrl_buf s4 (.IN(d3), .INB(d3b), .OUT(OUT), .OUTB(OUTB), .PCLK(PCLK4));
  (* phase = 1 *) ecrl_trig g1 (.EN(EN1), .PCLK1(PCLK1), .PCLK4(PCLK4), .VDD(VDD), .NEGTRIGG(TRIG1));
  (* phase = 3 *) ecrl_trig_a g3 (.EN(EN3), .PCLK1(PCLK3), .PCLK4(PCLK2), .VDD(VDD),
                                  .NEGTRIGG(TRIG3), .NEGTRIGGB(TRIG3B));
  (* phase = 2 *) tap_1 t2 (.VDD(VDD));
endmodule
