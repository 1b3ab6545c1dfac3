module spi_regs (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        sclk,
    input  wire        cs_n,
    input  wire        mosi,
    output wire        miso,
    output wire [63:0] regs
);

    // synchronisers
    reg reset_meta, reset_n_sync;
    reg sclk_meta, sclk_sync, sclk_last;
    reg cs_meta, cs_sync;
    reg mosi_meta, mosi_sync;

    always @(posedge clk) begin
        reset_meta   <= rst_n;
        reset_n_sync <= reset_meta;
        sclk_meta    <= sclk;
        sclk_sync    <= sclk_meta;
        sclk_last    <= sclk_sync;
        cs_meta      <= cs_n;
        cs_sync      <= cs_meta;
        mosi_meta    <= mosi;
        mosi_sync    <= mosi_meta;
    end

    // reset is synchronous, so clk must run while rst_n is low
    wire reset     = ~reset_n_sync;
    wire selected  = ~cs_sync;
    wire sclk_rise = selected & sclk_sync & ~sclk_last;
    wire sclk_fall = selected & ~sclk_sync & sclk_last;

    // frame decode
    reg  [3:0] count;
    reg  [6:0] shift_in;
    reg        read;
    reg  [2:0] address;
    reg  [7:0] shift_out;
    reg  [7:0] read_data;

    wire [7:0] byte_in      = {shift_in, mosi_sync};
    wire       command_done = sclk_rise & (count == 4'd7);
    wire       write_commit = sclk_rise & (count == 4'd15) & ~read;
    // loaded in writes as well, so a write returns the old value on miso
    wire       load_out     = sclk_fall & (count == 4'd8);
    wire       shift_miso   = sclk_fall & count[3] & (count[2:0] != 3'd0);

    always @(posedge clk)
        if (reset | cs_sync)
            count <= 4'd0;
        else if (sclk_rise)
            count <= count + 4'd1;

    always @(posedge clk)
        if (reset)
            shift_in <= 7'd0;
        else if (sclk_rise)
            shift_in <= byte_in[6:0];

    always @(posedge clk)
        if (command_done)
            {read, address} <= byte_in[7:4];

    // register bank
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : bank
            reg [7:0] value;

            always @(posedge clk)
                if (reset)
                    value <= 8'd0;
                else if (write_commit & (address == k))
                    value <= byte_in;

            assign regs[8*k+7:8*k] = value;
        end
    endgenerate

    // read-back
    always @*
        case (address)
            3'd0: read_data = regs[7:0];
            3'd1: read_data = regs[15:8];
            3'd2: read_data = regs[23:16];
            3'd3: read_data = regs[31:24];
            3'd4: read_data = regs[39:32];
            3'd5: read_data = regs[47:40];
            3'd6: read_data = regs[55:48];
            default: read_data = regs[63:56];
        endcase

    // the output register rotates rather than shifting in a fill bit, which would be a constant
    always @(posedge clk)
        if (reset)
            shift_out <= 8'd0;
        else if (load_out)
            shift_out <= read_data;
        else if (shift_miso)
            shift_out <= {shift_out[6:0], shift_out[7]};

    assign miso = shift_out[7];

endmodule
