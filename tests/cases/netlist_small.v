module demo (A,
    B,
    Y,
    Z);
 input A;
 input B;
 output Y;
 output Z;

 wire net1;
 wire \sum[0] ;

 sg13g2_nand2_1 _0_ (.Y(net1),
    .A(A),
    .B(B));
 sg13g2_inv_2 _1_ (.A(net1),
    .Y(Y));
 sg13g2_a21oi_1 \u_gate.x  (.A1(A), .A2(net1), .B1(B), .Y(\sum[0] ));
 // filler rows
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_2 ();
 /* port buffer */
 sg13g2_buf_1 output1 (.A(\sum[0] ),
    .X(Z));
endmodule
