// Read path of one DQ from the deser4 pair to the system clock.
// On each rising edge of the rise deser4's word clock we take both deser4 words, the fall
// word being half a UI younger, and pair two of these bytes into a 16-bit FIFO word. The first
// rising edge after the reset comes before deser4 has loaded a word, so it is skipped.
// Once the strobe has stopped, the system clock collects what never reached the FIFO: a lone
// first byte, and a deser4 word loaded after the last rising edge of its word clock.
module des8to16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rx_hold,

    input  logic        rx_rwclk,
    input  logic        rx_fwclk,
    input  logic [3:0]  rx_rq,
    input  logic [3:0]  rx_fq,

    input  logic        collect,
    input  logic [3:0]  latency,
    output logic [15:0] word,
    output logic [15:0] mask,
    output logic [15:0] aligned
);

    function automatic logic [7:0] interleave(input logic [3:0] rise, input logic [3:0] fall);
        return {fall[3], rise[3], fall[2], rise[2], fall[1], rise[1], fall[0], rise[0]};
    endfunction

    // word-clock side
    // Reset and release are both asynchronous, from the system clock while the strobe is
    // stopped: a synchroniser on this clock would use two of the burst's three rising edges.
    logic word_rst_n;
    logic skip, half;
    logic [7:0] first_byte, pair;
    logic push;

    assign word_rst_n = !rx_hold;
    assign pair = interleave(rx_rq, rx_fq);
    assign push = !skip && half;

    always_ff @(posedge rx_rwclk or negedge word_rst_n)
        if (!word_rst_n) begin
            skip <= 1'b1;
            half <= 1'b0;
            first_byte <= '0;
        end else if (skip) begin
            skip <= 1'b0;
        end else if (!half) begin
            half <= 1'b1;
            first_byte <= pair;
        end else begin
            half <= 1'b0;
        end

    logic [15:0] fifo_word;
    logic [2:0] read_level, unused_write_level;
    logic unused_full;

    async_fifo #(.WIDTH(16), .ADDR_BITS(2)) fifo (
        .write_clk(rx_rwclk), .write_rst_n(word_rst_n), .push(push), .write_data({pair, first_byte}),
        .full(unused_full), .write_level(unused_write_level),
        .read_clk(clk), .read_rst_n(rst_n), .read_clear(rx_hold), .pop(collect),
        .read_data(fifo_word), .read_level(read_level)
    );

    // static state seen from the system clock
    logic held_skip, held_half, held_rwclk, held_fwclk;
    logic [7:0] held_first;
    logic [3:0] held_rq, held_fq;

    sync2 #(.WIDTH(20), .RESET_VALUE(20'h80000)) state_sync (
        .clk(clk), .rst_n(rst_n),
        .d({skip, half, rx_rwclk, rx_fwclk, first_byte, rx_rq, rx_fq}),
        .q({held_skip, held_half, held_rwclk, held_fwclk, held_first, held_rq, held_fq})
    );

    // collect
    logic tail_valid;
    logic [7:0] tail;
    logic [15:0] next_word, next_mask;

    assign tail_valid = !held_skip && !held_rwclk && !held_fwclk;
    assign tail = interleave(held_rq, held_fq);

    always_comb begin
        if (read_level != 3'd0) begin
            next_word = fifo_word;
            next_mask = 16'hffff;
        end else if (held_half) begin
            next_word = {tail_valid ? tail : 8'h00, held_first};
            next_mask = {tail_valid ? 8'hff : 8'h00, 8'hff};
        end else begin
            next_word = {8'h00, tail_valid ? tail : 8'h00};
            next_mask = {8'h00, tail_valid ? 8'hff : 8'h00};
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word <= '0;
            mask <= '0;
        end else if (collect) begin
            word <= next_word;
            mask <= next_mask;
        end

    assign aligned = word >> latency;

endmodule
