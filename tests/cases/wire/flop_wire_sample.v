module flop_wire_sample (input clk, input d, output q);
  reg launch, capture;
  (* keep *) wire line_m2;
  assign line_m2 = ~launch;
  always @(posedge clk) begin
    launch <= d;
    capture <= line_m2;
  end
  assign q = capture;
endmodule
