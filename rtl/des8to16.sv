// Read path of one DQ from the deser4 pair to the system clock.
// On each rising edge of the rise deser4's word clock we take both deser4 words, the fall
// word being half a UI younger, and pair two of these bytes into a 16-bit FIFO word. The first
// rising edge after the reset comes before deser4 has loaded a word, so it is skipped.
// Once the strobe has stopped, the system clock collects what never reached the FIFO: a lone
// byte, a deser4 word loaded after the last rising edge of its word clock, and the bits still
// in deser4's shift stages, counted from each deser4's phase and word clock.
module des8to16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rx_hold,

    input  logic        rx_rwclk,
    input  logic        rx_fwclk,
    input  logic [3:0]  rx_rq,
    input  logic [3:0]  rx_fq,
    input  logic [2:0]  rx_rp,
    input  logic [2:0]  rx_fp,
    input  logic        rx_rphase,
    input  logic        rx_fphase,

    input  logic        collect,
    input  logic [3:0]  latency,
    output logic [23:0] word,
    output logic [23:0] mask,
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
    logic held_skip, held_half, held_rwclk, held_fwclk, held_rphase, held_fphase;
    logic [7:0] held_first;
    logic [3:0] held_rq, held_fq;
    logic [2:0] held_rp, held_fp;

    sync2 #(.WIDTH(28), .RESET_VALUE(28'h8000000)) state_sync (
        .clk(clk), .rst_n(rst_n),
        .d({skip, half, rx_rwclk, rx_fwclk, rx_rphase, rx_fphase, first_byte, rx_rq, rx_fq, rx_rp, rx_fp}),
        .q({held_skip, held_half, held_rwclk, held_fwclk, held_rphase, held_fphase, held_first, held_rq, held_fq,
            held_rp, held_fp})
    );

    // edges since the release, modulo 4, from the Johnson count (phase, wclk)
    function automatic logic [1:0] edge_count(input logic phase, input logic wclk);
        return {wclk, phase ^ wclk};
    endfunction

    // Bits of one deser4 after the words already taken, oldest first: the loaded word that no
    // wclk edge took, then the shift stages (p0 the newest).
    function automatic logic [4:0] extra_bits(input logic [2:0] extra, input logic [3:0] q, input logic [2:0] p);
        case (extra)
            3'd1: return {4'd0, p[0]};
            3'd2: return {3'd0, p[0], p[1]};
            3'd3: return {2'd0, p[0], p[1], p[2]};
            3'd4: return {1'b0, q};
            3'd5: return {p[0], q};
            default: return '0;
        endcase
    endfunction

    // collect
    // The rise deser4 has had 4T + 2 to 4T + 5 edges when T words were taken, or at most one
    // edge while the skip is pending. The fall deser4 has had as many edges or one fewer.
    logic [3:0] taken;
    logic [1:0] rise_count, fall_count;
    logic [2:0] rise_extra, fall_extra;
    logic [4:0] rise_bits, fall_bits;
    logic [9:0] extra, extra_mask;
    logic [15:0] taken_word, taken_mask;
    logic [23:0] next_word, next_mask;

    always_comb begin
        taken = held_skip ? 4'd0 : {read_level, held_half};
        rise_count = edge_count(held_rphase, held_rwclk);
        fall_count = edge_count(held_fphase, held_fwclk);
        if (held_skip) rise_extra = rise_count[1] ? 3'd0 : {2'd0, rise_count[0]};
        else rise_extra = rise_count[1] ? {1'b0, rise_count} : {1'b1, rise_count};

        if (rise_extra[1:0] == fall_count) fall_extra = rise_extra;
        else if (rise_extra != 3'd0 && rise_extra[1:0] - 2'd1 == fall_count) fall_extra = rise_extra - 3'd1;
        else fall_extra = 3'd0;

        rise_bits = extra_bits(rise_extra, held_rq, held_rp);
        fall_bits = extra_bits(fall_extra, held_fq, held_fp);
        for (int m = 0; m < 5; m++) begin
            extra[2*m] = rise_bits[m];
            extra[2*m + 1] = fall_bits[m];
            extra_mask[2*m] = 3'(m) < rise_extra;
            extra_mask[2*m + 1] = 3'(m) < fall_extra;
        end

        taken_word = fifo_word;
        taken_mask = 16'hffff;
        if (read_level == 3'd0) begin
            taken_word = {8'h00, held_first};
            taken_mask = {8'h00, {8{held_half}}};
        end

        // taken bytes, then what deser4 still holds
        case (taken)
            4'd0: begin
                next_word = {14'd0, extra};
                next_mask = {14'd0, extra_mask};
            end
            4'd1: begin
                next_word = {6'd0, extra, taken_word[7:0]};
                next_mask = {6'd0, extra_mask, taken_mask[7:0]};
            end
            4'd2: begin
                next_word = {extra[7:0], taken_word};
                next_mask = {extra_mask[7:0], taken_mask};
            end
            4'd3: begin
                next_word = {held_first, taken_word};
                next_mask = {8'hff, taken_mask};
            end
            // A strobe that ran for four bytes or more leaves the third in the FIFO's second
            // entry, which is not read, so that byte is left out of the word.
            default: begin
                next_word = {8'h00, taken_word};
                next_mask = {8'h00, taken_mask};
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word <= '0;
            mask <= '0;
        end else if (collect) begin
            word <= next_word;
            mask <= next_mask;
        end

    assign aligned = 16'(word >> latency);

endmodule
