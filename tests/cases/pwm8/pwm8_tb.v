`timescale 1ns/1ps

module pwm8_tb;

    parameter real PERIOD = 20.0;
    parameter real INPUT_DELAY = 2.0;

    reg        pclk = 1'b0;
    reg        rst  = 1'b1;
    reg        load = 1'b0;
    reg  [7:0] duty = 8'd0;
    wire       pwm;
    wire       wrap;

    pwm8 dut (
        .pclk(pclk),
        .rst (rst),
        .load(load),
        .duty(duty),
        .pwm (pwm),
        .wrap(wrap)
    );

    always #(PERIOD / 2.0) pclk = ~pclk;

    // reference model
    reg [7:0] count;
    reg [7:0] level;
    reg       pwm_expected;
    reg       wrap_expected;

    always @(posedge pclk) begin
        pwm_expected  <= ~rst & (count < level);
        wrap_expected <= ~rst & (count == 8'd0);
        count         <= rst ? 8'd0 : count + 8'd1;
        if (rst)
            level <= 8'd0;
        else if (load)
            level <= duty;
    end

    // outputs against the model, half a period after each edge
    reg     checking = 1'b0;
    integer errors = 0;
    integer cycle = 0;

    always @(negedge pclk) begin
        cycle = cycle + 1;
        if (checking && (pwm !== pwm_expected || wrap !== wrap_expected)) begin
            if (errors < 20)
                $display("mismatch: cycle %0d: pwm %b wrap %b, expected pwm %b wrap %b",
                         cycle, pwm, wrap, pwm_expected, wrap_expected);
            errors = errors + 1;
        end
    end

    task report;
        input [8*32-1:0] step;
        input integer    seen;
        input integer    wanted;
        begin
            if (seen !== wanted) begin
                $display("mismatch: %0s: %0d, expected %0d", step, seen, wanted);
                errors = errors + 1;
            end
        end
    endtask

    // inputs change INPUT_DELAY after the edge, as the SDC's input delay has them
    task drive;
        input       next_rst;
        input       next_load;
        input [7:0] next_duty;
        begin
            @(posedge pclk);
            #(INPUT_DELAY);
            rst  = next_rst;
            load = next_load;
            duty = next_duty;
        end
    endtask

    task reset;
        input integer cycles;
        integer n;
        begin
            for (n = 0; n < cycles; n = n + 1)
                drive(1'b1, n[0], ~duty);
            drive(1'b0, 1'b0, duty);
            @(negedge pclk);
            checking = 1'b1;
            report("pwm in reset", pwm, 0);
            report("wrap in reset", wrap, 0);
        end
    endtask

    task idle;
        input integer cycles;
        integer n;
        begin
            for (n = 0; n < cycles; n = n + 1)
                drive(1'b0, 1'b0, {duty[6:0], duty[7]} ^ 8'h3C);
        end
    endtask

    // one whole period on the outputs, from one wrap pulse to the next
    task measure;
        input integer wanted;
        integer n;
        integer high;
        begin
            @(negedge pclk);
            while (wrap !== 1'b1)
                @(negedge pclk);
            high = 0;
            for (n = 0; n < 256; n = n + 1) begin
                if (n > 0 && wrap !== 1'b0) begin
                    $display("mismatch: wrap %b at cycle %0d of the period", wrap, n);
                    errors = errors + 1;
                end
                if (pwm === 1'b1)
                    high = high + 1;
                @(negedge pclk);
            end
            report("wrap after 256 cycles", wrap, 1);
            report("pwm high cycles", high, wanted);
        end
    endtask

    // the new level is captured on the edge after load, then the next whole period is measured
    task steady;
        input [7:0] value;
        begin
            drive(1'b0, 1'b1, value);
            drive(1'b0, 1'b0, ~value);
            measure(value);
        end
    endtask

    integer n;
    integer seed = 7;

    initial begin
        reset(4);
        measure(0);

        // duty values at the ends of the range and between
        steady(8'd1);
        steady(8'd128);
        steady(8'd255);
        steady(8'd254);
        steady(8'd0);
        steady(8'h5A);
        steady(8'd2);

        // duty ignored while load is low
        idle(300);
        measure(8'd2);

        // loads at random points of the period
        for (n = 0; n < 40; n = n + 1) begin
            drive(1'b0, 1'b1, $random(seed));
            idle(({$random(seed)} % 90) + 1);
        end

        // load held high while duty changes every cycle
        for (n = 0; n < 600; n = n + 1)
            drive(1'b0, 1'b1, $random(seed));
        drive(1'b0, 1'b0, 8'd0);
        idle(20);

        // reset in the middle of a period clears the level and restarts the count
        steady(8'd200);
        idle(77);
        reset(1);
        idle(130);
        reset(3);
        measure(0);
        steady(8'd37);

        // load and reset together, reset wins
        drive(1'b1, 1'b1, 8'd99);
        drive(1'b0, 1'b0, 8'd99);
        measure(0);

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d mismatch%0s", errors, errors == 1 ? "" : "es");
        $finish(0);
    end

endmodule
