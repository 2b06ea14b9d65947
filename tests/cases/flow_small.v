module tiny (q,
    clk,
    d);
 output [1:0] q;
 input clk;
 input d;

 wire net1;
 wire \stage.mid ;

 sg13g2_buf_1 input1 (.A(d),
    .X(net1));
 sg13g2_inv_1 \stage.inv  (.A(net1),
    .Y(\stage.mid ));
 sg13g2_dfrbpq_1 \bit[0]$_DFF_P_  (.CLK(clk),
    .D(\stage.mid ),
    .RESET_B(net1),
    .Q(q[0]));
 sg13g2_buf_1 output2 (.A(q[0]),
    .X(q[1]));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
