// Carry-select adder for the mapping check

module ripple_pair (a, b, carry_in, sum, carry_out);
  input [1:0] a;
  input [1:0] b;
  input carry_in;
  output [1:0] sum;
  output carry_out;

  wire middle;

  assign sum[0] = a[0] ^ b[0] ^ carry_in;
  assign middle = (a[0] & b[0]) | (carry_in & (a[0] ^ b[0]));
  assign sum[1] = a[1] ^ b[1] ^ middle;
  assign carry_out = (a[1] & b[1]) | (middle & (a[1] ^ b[1]));
endmodule

module carry_select_mux (select, zero, one, result);
  input select;
  input [2:0] zero;
  input [2:0] one;
  output [2:0] result;

  assign result = select ? one : zero;
endmodule

module carry_select (a, b, carry_in, sum, carry_out);
  input [3:0] a;
  input [3:0] b;
  input carry_in;
  output [3:0] sum;
  output carry_out;

  wire low_carry;
  wire [2:0] zero;
  wire [2:0] one;

  // Add the lower half, and the upper half for either carry
  ripple_pair low (.a(a[1:0]), .b(b[1:0]), .carry_in(carry_in), .sum(sum[1:0]), .carry_out(low_carry));
  ripple_pair upper_zero (.a(a[3:2]), .b(b[3:2]), .carry_in(1'b0), .sum(zero[1:0]), .carry_out(zero[2]));
  ripple_pair upper_one (.a(a[3:2]), .b(b[3:2]), .carry_in(1'b1), .sum(one[1:0]), .carry_out(one[2]));

  // Pick the upper sum and carry
  carry_select_mux pick (.select(low_carry), .zero(zero), .one(one), .result({carry_out, sum[3:2]}));
endmodule
