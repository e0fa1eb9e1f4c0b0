module demo (A,
    Y);
 input A;
 output Y;

 sg13g2_inv_1 _0_ (.A(A),
    .Y(Y);
endmodule
