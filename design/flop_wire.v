module flop_wire (
  input clk,
  input d,
  input enable,
  input [3:0] bank_d,
  input scan_in,
  input scan_enable,
  output q,
  output [3:0] bank_q,
  output scan_qn
);
  reg launch, capture, open_high, open_low;
  reg [3:0] bank;
  (* keep *) wire line_m2;

  // launched on the rising edge, captured on the falling edge
  assign line_m2 = ~launch;

  always @(posedge clk)
    launch <= d;

  always @(negedge clk)
    capture <= line_m2;

  // latch pair
  always_latch
    if (clk)
      open_high <= capture;

  always_latch
    if (!clk)
      open_low <= open_high;

  // enable register bank
  always @(posedge clk)
    if (enable)
      bank <= bank_d;

  // SDFHx1 is placed by name because no Yosys pass infers a scan flop
  SDFHx1_ASAP7_75t_R scan (.CLK(clk), .D(open_low), .SI(scan_in), .SE(scan_enable), .QN(scan_qn));

  assign q = open_low;
  assign bank_q = bank;
endmodule
