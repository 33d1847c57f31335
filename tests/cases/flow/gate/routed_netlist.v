module ldo_seq (in,
    out);
 input [2:0] in;
 output [5:0] out;

 wire en_meta;
 wire net1;
 wire \lows[0] ;
 wire net;

 sky130_fd_sc_hd__dfrtp_1 \en_meta$_DFF_PN0_  (.CLK(in[0]),
    .D(net),
    .RESET_B(net1),
    .Q(en_meta));
 sky130_fd_sc_hd__conb_1 \en_meta$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__buf_2 input2 (.A(in[1]),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \lows[0]$_DFFE_PN0P_  (.CLK(in[0]),
    .D(in[2]),
    .RESET_B(net1),
    .Q(\lows[0] ));
 sky130_fd_sc_hd__buf_2 output4 (.A(\lows[0] ),
    .X(out[0]));
 sky130_fd_sc_hd__buf_2 output5 (.A(en_meta),
    .X(out[1]));
 sky130_fd_sc_hd__buf_2 output6 (.A(en_meta),
    .X(out[2]));
 sky130_fd_sc_hd__buf_2 output7 (.A(en_meta),
    .X(out[3]));
 sky130_fd_sc_hd__buf_2 output8 (.A(en_meta),
    .X(out[4]));
 sky130_fd_sc_hd__buf_2 output9 (.A(en_meta),
    .X(out[5]));
endmodule
