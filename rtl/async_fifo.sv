// Small asynchronous FIFO with Gray pointers, first word falling through
module async_fifo #(
    parameter int WIDTH = 16,
    parameter int ADDR_BITS = 2
) (
    input  logic                 write_clk,
    input  logic                 write_rst_n,
    input  logic                 push,
    input  logic [WIDTH-1:0]     write_data,
    output logic                 full,
    output logic [ADDR_BITS:0]   write_level,

    input  logic                 read_clk,
    input  logic                 read_rst_n,
    input  logic                 read_clear,
    input  logic                 pop,
    output logic [WIDTH-1:0]     read_data,
    output logic [ADDR_BITS:0]   read_level
);

    localparam int DEPTH = 1 << ADDR_BITS;

    function automatic logic [ADDR_BITS:0] to_gray(input logic [ADDR_BITS:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [ADDR_BITS:0] to_binary(input logic [ADDR_BITS:0] gray);
        logic [ADDR_BITS:0] value;
        value[ADDR_BITS] = gray[ADDR_BITS];
        for (int i = ADDR_BITS - 1; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    logic [WIDTH-1:0] memory [DEPTH];
    logic [ADDR_BITS:0] write_binary, write_gray, read_binary, read_gray;
    logic [ADDR_BITS:0] read_gray_at_write, write_gray_meta, write_gray_at_read;

    // write side
    logic do_push;
    assign do_push = push && !full;

    always_ff @(posedge write_clk or negedge write_rst_n)
        if (!write_rst_n) begin
            write_binary <= '0;
            write_gray <= '0;
        end else if (do_push) begin
            write_binary <= write_binary + 1'b1;
            write_gray <= to_gray(write_binary + 1'b1);
        end

    always_ff @(posedge write_clk)
        if (do_push) memory[write_binary[ADDR_BITS-1:0]] <= write_data;

    sync2 #(.WIDTH(ADDR_BITS + 1)) read_pointer_sync (
        .clk(write_clk), .rst_n(write_rst_n), .d(read_gray), .q(read_gray_at_write)
    );

    assign write_level = write_binary - to_binary(read_gray_at_write);
    assign full = write_level == (ADDR_BITS + 1)'(DEPTH);

    // read side
    // read_clear empties this side while the write side is held in reset with its clock
    // stopped, so the two pointers restart together.
    logic do_pop;
    assign do_pop = pop && read_level != '0;

    always_ff @(posedge read_clk or negedge read_rst_n)
        if (!read_rst_n) begin
            read_binary <= '0;
            read_gray <= '0;
            write_gray_meta <= '0;
            write_gray_at_read <= '0;
        end else if (read_clear) begin
            read_binary <= '0;
            read_gray <= '0;
            write_gray_meta <= '0;
            write_gray_at_read <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_at_read <= write_gray_meta;
            if (do_pop) begin
                read_binary <= read_binary + 1'b1;
                read_gray <= to_gray(read_binary + 1'b1);
            end
        end

    assign read_level = to_binary(write_gray_at_read) - read_binary;
    assign read_data = memory[read_binary[ADDR_BITS-1:0]];

endmodule
