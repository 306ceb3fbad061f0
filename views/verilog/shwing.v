// Shwing cell library: Verilog models written by shwing.views.verilog.
// Functions from each cell's cell.toml. Specify delays (rise, fall) in ns are the
// shwing_typ_1p20V_25C Liberty tables cell_rise / cell_fall at the nominal point:
// input transition 0.0966 ns, output load 0.0234 pF (index points of the tables).

`timescale 1ns/1ps
`celldefine
module ls_inv (A, Y);
  input A;
  output Y;

  // function: !A (Liberty syntax, from cell.toml)
  assign Y = ~A;

  // timing: delays from the Liberty file, see the header
  specify
    (A => Y) = (0.122, 0.136);
  endspecify
endmodule
`endcelldefine
