module sequencer (EN,
    TEST,
    TCLK,
    LINEAR,
    GAIN,
    CODE,
    LNAON,
    LNALIN,
    TESTON);
 input EN;
 input TEST;
 input TCLK;
 input LINEAR;
 input [3:0] GAIN;
 output [3:0] CODE;
 output LNAON;
 output LNALIN;
 output TESTON;

 wire q;

 dff_1 q$_DFF_P_  (.CLK(TCLK),
    .D(EN),
    .Q(q));
 inv_1 u_lnaon (.A(TEST),
    .Y(LNAON));
 buf_1 u_lnalin (.A(LINEAR),
    .X(LNALIN));
 buf_1 u_teston (.A(EN),
    .X(TESTON));
 buf_1 u_code0 (.A(GAIN[0]),
    .X(CODE[0]));
 buf_1 u_code1 (.A(GAIN[1]),
    .X(CODE[1]));
 buf_1 u_code2 (.A(GAIN[2]),
    .X(CODE[2]));
 buf_1 u_code3 (.A(GAIN[3]),
    .X(CODE[3]));
endmodule
