`timescale 1ns/1ps

module spi_regs_tb;

    parameter real CLK_PERIOD = 20.0;
    parameter integer FAST_RATIO = 8;
    parameter integer SLOW_RATIO = 20;

    // the master needs miso settled this long before it samples, to cover its own setup and the
    // clk-to-Q and pad delay of a gate-level netlist
    parameter real MISO_SETUP = CLK_PERIOD / 2.0;

    reg         clk   = 1'b0;
    reg         rst_n = 1'b0;
    reg         sclk  = 1'b0;
    reg         cs_n  = 1'b1;
    reg         mosi  = 1'b0;
    wire        miso;
    wire [63:0] regs;

    spi_regs dut (
        .clk  (clk),
        .rst_n(rst_n),
        .sclk (sclk),
        .cs_n (cs_n),
        .mosi (mosi),
        .miso (miso),
        .regs (regs)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    real    half;
    real    miso_changed = 0.0;
    integer frames = 0;
    integer errors = 0;
    reg     [7:0]  returned;
    reg     [63:0] expected;
    reg     [7:0]  values [0:7];

    always @(miso) miso_changed = $realtime;

    // frame start offsets step through 16 phases of clk, never on a clk edge
    function real phase;
        input integer frame;
        phase = CLK_PERIOD * ((frame * 7) % 16) / 16.0 + 0.1;
    endfunction

    // bits go out from bit 31, so a single frame sits in the upper half of word
    task frame;
        input [31:0]  word;
        input integer edges;
        integer i;
        begin
            @(posedge clk);
            #(phase(frames));
            frames = frames + 1;
            returned = 8'bx;
            cs_n = 1'b0;
            for (i = 0; i < edges; i = i + 1) begin
                mosi = word[31 - i];
                #(half);
                sclk = 1'b1;
                if (i >= 8 && i < 16) begin
                    returned[15 - i] = miso;
                    if ($realtime - miso_changed < MISO_SETUP) begin
                        $display("mismatch: miso changed %0.2f ns before rise %0d of frame %0d",
                                 $realtime - miso_changed, i + 1, frames);
                        errors = errors + 1;
                    end
                end
                #(half);
                sclk = 1'b0;
            end
            #(half);
            cs_n = 1'b1;
            #(2.0 * half);
        end
    endtask

    task check_regs;
        input [8*24-1:0] step;
        begin
            if (regs !== expected) begin
                $display("mismatch: %0s: regs %h, expected %h", step, regs, expected);
                errors = errors + 1;
            end
        end
    endtask

    task check_byte;
        input [8*24-1:0] step;
        input [7:0]      seen;
        input [7:0]      wanted;
        begin
            if (seen !== wanted) begin
                $display("mismatch: %0s: %h, expected %h", step, seen, wanted);
                errors = errors + 1;
            end
        end
    endtask

    // bits 11..8 carry a pattern that the design must ignore
    task write;
        input [2:0] address;
        input [7:0] data;
        input integer edges;
        begin
            frame({1'b0, address, ~address[1:0], address[2:1], data, 16'h0000}, edges);
        end
    endtask

    task read;
        input [2:0] address;
        begin
            frame({1'b1, address, address[0], ~address, {address, address, address[2:1]} ^ 8'h5A,
                   16'h0000}, 16);
        end
    endtask

    task rewrite;
        input [2:0] address;
        begin
            write(address, ~values[address], 16);
            expected[8*address +: 8] = ~values[address];
            check_regs("single write");
        end
    endtask

    task reset;
        begin
            rst_n = 1'b0;
            repeat (8) @(posedge clk);
            expected = 64'd0;
            check_regs("reset");
            check_byte("miso in reset", {7'd0, miso}, 8'd0);
            #(CLK_PERIOD / 4.0);
            rst_n = 1'b1;
            repeat (4) @(posedge clk);
        end
    endtask

    task suite;
        input integer ratio;
        input [7:0]   flip;
        integer n;
        integer address;
        begin
            half = ratio * CLK_PERIOD / 2.0;
            for (n = 0; n < 8; n = n + 1)
                values[n] = {n[2:0], ~n[2:0], n[1:0]} ^ flip;
            reset;

            // every register written, each write returning the old value
            for (n = 0; n < 8; n = n + 1) begin
                write(n, values[n], 16);
                check_byte("old value on miso", returned, expected[8*n +: 8]);
                expected[8*n +: 8] = values[n];
                check_regs("write");
            end

            // read back in a scrambled order
            for (n = 0; n < 8; n = n + 1) begin
                address = (5 * n + 3) % 8;
                read(address);
                check_byte("read", returned, values[address]);
                check_regs("read");
                check_byte("miso after read", {7'd0, miso}, {7'd0, values[address][0]});
            end

            // frames cut short by cs_n
            write(2, ~values[2], 15);
            check_regs("write cut at 15 edges");
            write(6, ~values[6], 8);
            check_regs("write cut at 8 edges");
            write(0, ~values[0], 1);
            check_regs("write cut at 1 edge");
            frame({1'b1, 3'd4, 28'h0000000}, 11);
            check_regs("read cut at 11 edges");
            read(4);
            check_byte("read after a cut", returned, values[4]);

            // two frames back to back under one cs_n
            frame({1'b0, 3'd1, 4'hC, ~values[1], 1'b0, 3'd3, 4'h3, ~values[3]}, 32);
            check_byte("old value in a pair", returned, values[1]);
            expected[15:8] = ~values[1];
            expected[31:24] = ~values[3];
            check_regs("two frames in a row");

            // one register rewritten, the others left alone
            rewrite(5);
            rewrite(0);
            rewrite(7);
            for (n = 0; n < 8; n = n + 1) begin
                read(n);
                check_byte("final read", returned, expected[8*n +: 8]);
            end
        end
    endtask

    initial begin
        suite(FAST_RATIO, 8'h00);
        suite(SLOW_RATIO, 8'hA5);
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d mismatch%0s", errors, errors == 1 ? "" : "es");
        $finish(0);
    end

endmodule
