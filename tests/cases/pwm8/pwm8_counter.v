module pwm8_counter (
    input  wire       pclk,
    input  wire       rst,
    output reg  [7:0] count,
    output wire       start
);

    always @(posedge pclk)
        if (rst)
            count <= 8'd0;
        else
            count <= count + 8'd1;

    assign start = ~|count;

endmodule
