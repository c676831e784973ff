// Clock distribution of three inverter levels into eight sinks for the sg13g2 cells, mapped by adpole.synth.
// The sinks are instances of sg13g2_buf_1, the sink cell of the sg13g2 stages, and every buffer of the tree
// is placed by clkbufmap.
module clock_inverter (input a, output y);
  assign y = ~a;
endmodule

module clock_tree (input clk);
  wire root;
  wire left;
  wire right;
  wire [3:0] branch;

  clock_inverter root_inverter (.a(clk), .y(root));

  clock_inverter left_inverter (.a(root), .y(left));
  clock_inverter right_inverter (.a(root), .y(right));

  clock_inverter branch0_inverter (.a(left), .y(branch[0]));
  clock_inverter branch1_inverter (.a(left), .y(branch[1]));
  clock_inverter branch2_inverter (.a(right), .y(branch[2]));
  clock_inverter branch3_inverter (.a(right), .y(branch[3]));

  (* keep *) sg13g2_buf_1 sink0 (.A(branch[0]));
  (* keep *) sg13g2_buf_1 sink1 (.A(branch[0]));
  (* keep *) sg13g2_buf_1 sink2 (.A(branch[1]));
  (* keep *) sg13g2_buf_1 sink3 (.A(branch[1]));
  (* keep *) sg13g2_buf_1 sink4 (.A(branch[2]));
  (* keep *) sg13g2_buf_1 sink5 (.A(branch[2]));
  (* keep *) sg13g2_buf_1 sink6 (.A(branch[3]));
  (* keep *) sg13g2_buf_1 sink7 (.A(branch[3]));
endmodule
