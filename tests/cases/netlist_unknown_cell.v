module demo (A,
    Y);
 input A;
 output Y;

 sg13g2_inv_3 _0_ (.A(A),
    .Y(Y));
endmodule
