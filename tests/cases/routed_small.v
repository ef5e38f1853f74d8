module tiny (A,
    CLK,
    Y,
    BUS);
 input A;
 input CLK;
 output Y;
 output [1:0] BUS;

 wire n1;
 wire \q[0] ;

 inv_1 u1 (.A(A),
    .Y(n1));
 dff_1 \q[0]$_DFF_P_  (.CLK(CLK),
    .D(n1),
    .Q(\q[0] ));
 buf_1 out0 (.A(\q[0] ),
    .X(BUS[0]));
 buf_1 out1 (.X(BUS[1]),
    .A(n1));
 buf_1 out2 (.A(\q[0] ),
    .X(Y));
 buf_1 load0 (.A(n1));
endmodule
