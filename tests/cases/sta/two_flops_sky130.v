// Two sky130 flops in series, ff1 feeding ff2 with no logic between
module two_flops (clk, rst_n, d_in, q_out);
    input  clk;
    input  rst_n;
    input  d_in;
    output q_out;

    wire stage;

    sky130_fd_sc_hd__dfrtp_4 ff1 (.CLK(clk), .D(d_in), .RESET_B(rst_n), .Q(stage));
    sky130_fd_sc_hd__dfrtp_4 ff2 (.CLK(clk), .D(stage), .RESET_B(rst_n), .Q(q_out));
endmodule
