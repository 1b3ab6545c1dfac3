module pwm8 (
    input  wire       pclk,
    input  wire       rst,
    input  wire       load,
    input  wire [7:0] duty,
    output reg        pwm,
    output reg        wrap
);

    wire [7:0] count;
    wire       start;
    reg  [7:0] level;

    pwm8_counter counter (
        .pclk (pclk),
        .rst  (rst),
        .count(count),
        .start(start)
    );

    always @(posedge pclk)
        if (rst)
            level <= 8'd0;
        else if (load)
            level <= duty;

    // wrap decodes a count of zero rather than the rollover from 255, so that it comes out in the
    // same cycle as the first pwm bit of the period
    always @(posedge pclk) begin
        pwm  <= ~rst & (count < level);
        wrap <= ~rst & start;
    end

endmodule
