// The routed test block (SPEC 2.7, 8.5): kit flip-flops (sg13g2_dfrbpq_1) feed ls_inv instances
// and those feed kit flip-flops again, so that every reg-to-reg path from the launch to the capture
// rank runs through two ls_inv instances. Every cell is instantiated by name, written out without a
// generate loop so that OpenSTA's Verilog reader reads this file as it is. The ls_inv instances carry
// (* keep *) for synthesis and are set dont_touch for OpenROAD by preserve_ls_inv.tcl.
module shwing_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] d,
    output wire [3:0] q
);
  wire [3:0] a;      // launch rank outputs
  wire [3:0] b;      // after the first ls_inv
  wire [3:0] c;      // after the second ls_inv

  // lane 0
  sg13g2_dfrbpq_1 launch_0 (.CLK(clk), .D(d[0]), .RESET_B(rst_n), .Q(a[0]));
  (* keep *) ls_inv inv0_0 (.A(a[0]), .Y(b[0]));
  (* keep *) ls_inv inv1_0 (.A(b[0]), .Y(c[0]));
  sg13g2_dfrbpq_1 capture_0 (.CLK(clk), .D(c[0]), .RESET_B(rst_n), .Q(q[0]));
  // lane 1
  sg13g2_dfrbpq_1 launch_1 (.CLK(clk), .D(d[1]), .RESET_B(rst_n), .Q(a[1]));
  (* keep *) ls_inv inv0_1 (.A(a[1]), .Y(b[1]));
  (* keep *) ls_inv inv1_1 (.A(b[1]), .Y(c[1]));
  sg13g2_dfrbpq_1 capture_1 (.CLK(clk), .D(c[1]), .RESET_B(rst_n), .Q(q[1]));
  // lane 2
  sg13g2_dfrbpq_1 launch_2 (.CLK(clk), .D(d[2]), .RESET_B(rst_n), .Q(a[2]));
  (* keep *) ls_inv inv0_2 (.A(a[2]), .Y(b[2]));
  (* keep *) ls_inv inv1_2 (.A(b[2]), .Y(c[2]));
  sg13g2_dfrbpq_1 capture_2 (.CLK(clk), .D(c[2]), .RESET_B(rst_n), .Q(q[2]));
  // lane 3
  sg13g2_dfrbpq_1 launch_3 (.CLK(clk), .D(d[3]), .RESET_B(rst_n), .Q(a[3]));
  (* keep *) ls_inv inv0_3 (.A(a[3]), .Y(b[3]));
  (* keep *) ls_inv inv1_3 (.A(b[3]), .Y(c[3]));
  sg13g2_dfrbpq_1 capture_3 (.CLK(clk), .D(c[3]), .RESET_B(rst_n), .Q(q[3]));
endmodule
