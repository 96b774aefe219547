// Dense test block: a 4 by 4 bit multiplier, a compare and an 8-input priority encoder, mapped onto the hv cells.
module nabix_dense (a, b, request, product, a_ge_b, grant, valid, revision);
  input [3:0] a;
  input [3:0] b;
  input [7:0] request;
  output [7:0] product;
  output a_ge_b;                     // ABC maps this compare onto hv_oai21_x2
  output [2:0] grant;
  output valid;
  output [3:0] revision;             // strapped, so the netlist holds tie cells

  reg [2:0] grant;

  assign product = a * b;
  assign a_ge_b = a >= b;
  assign valid = |request;
  assign revision = 4'd5;

  // highest request wins
  integer k;
  always @(*) begin
    grant = 3'd0;
    for (k = 0; k < 8; k = k + 1)
      if (request[k])
        grant = k[2:0];
  end
endmodule
