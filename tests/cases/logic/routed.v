module test_ctrl (en,
    enb,
    s2,
    s2b,
    s3,
    s3b,
    test,
    VDD,
    VSS);
 output en;
 output enb;
 output s2;
 output s2b;
 output s3;
 output s3b;
 input test;
 inout VDD;
 inout VSS;

 wire net2;
 wire net1;

 cell_fill FILLER_0_0 (.VDD(VDD),
    .VSS(VSS));
 cell_inv _0_ (.Y(net2),
    .A(net1),
    .VDD(VDD),
    .VSS(VSS));
 cell_buf input1 (.A(test),
    .X(net1),
    .VDD(VDD),
    .VSS(VSS));
 cell_fill FILLER_0_8 (.VDD(VDD),
    .VSS(VSS));
 cell_buf output2 (.A(net2),
    .X(en),
    .VDD(VDD),
    .VSS(VSS));
 cell_buf output3 (.A(net1),
    .X(enb),
    .VDD(VDD),
    .VSS(VSS));
 cell_buf output4 (.A(net1),
    .X(s2),
    .VDD(VDD),
    .VSS(VSS));
 cell_buf output5 (.A(net2),
    .X(s2b),
    .VDD(VDD),
    .VSS(VSS));
 cell_buf output6 (.A(net1),
    .X(s3),
    .VDD(VDD),
    .VSS(VSS));
 cell_buf output7 (.A(net2),
    .X(s3b),
    .VDD(VDD),
    .VSS(VSS));
endmodule
