// Two IHP flops in series, ff1 feeding ff2 with no logic between
module two_flops (clk, rst_n, d_in, q_out);
    input  clk;
    input  rst_n;
    input  d_in;
    output q_out;

    wire stage;

    sg13g2_dfrbp_1 ff1 (.CLK(clk), .D(d_in), .RESET_B(rst_n), .Q(stage), .Q_N());
    sg13g2_dfrbp_1 ff2 (.CLK(clk), .D(stage), .RESET_B(rst_n), .Q(q_out), .Q_N());
endmodule
