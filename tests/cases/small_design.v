// Counter, shift register and flag with active-low asynchronous reset
module small_design (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       serial_in,
    output reg  [3:0] count,
    output reg  [2:0] shift,
    output reg        match
);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            shift <= 3'b000;
        else
            shift <= {shift[1:0], serial_in ^ count[3]};
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            match <= 1'b0;
        else
            match <= (shift == count[2:0]) & ~enable;
    end

endmodule
