module probe (ack,
    req,
    tap,
    VDD,
    VSS);
 output ack;
 input req;
 output tap;
 inout VDD;
 inout VSS;

 wire tie_high;
 wire tie_low;
 wire [1:0] node;

 sg13g2_inv_1 ack_inv (.VDD(VDD),
    .Y(node[0]),
    .A(ack),
    .VSS(VSS));
 fr_strs_1 spare (.F(tie_low),
    .R(tie_high),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_tiehi spare_high (.L_HI(tie_high),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_tielo spare_low (.L_LO(tie_low),
    .VDD(VDD),
    .VSS(VSS));
 fr_c2_1 stage (.A(req),
    .B(node[0]),
    .Q(ack),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_2 tap_buf (.A(node[1]),
    .X(tap),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 tap_inv (.VDD(VDD),
    .Y(node[1]),
    .A(ack),
    .VSS(VSS));
endmodule
