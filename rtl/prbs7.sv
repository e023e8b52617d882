// PRBS7 generator and checker for one DQ.
// The generator steps x^7 + x^6 + 1 by 16 bits for every read command, so it follows the
// DRAM's stream for this DQ from the first read after reset. The checker compares each read
// word with the expected burst at every latency up to latency_max at once and keeps, over the
// reads of one code point, the latencies that matched and saw both levels.
module prbs7 #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        advance,
    input  logic        clear,
    input  logic        check,
    input  logic [23:0] word,
    input  logic [23:0] mask,
    input  logic [3:0]  latency_max,

    output logic [15:0] expected,
    output logic        pass,
    output logic [3:0]  latency
);

    // generator
    logic [6:0] state, state_next;
    logic [15:0] burst_next;

    always_comb begin
        state_next = state;
        for (int j = 0; j < 16; j++) begin
            burst_next[j] = state_next[6] ^ state_next[5];
            state_next = {state_next[5:0], burst_next[j]};
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= SEED;
            expected <= '0;
        end else if (advance) begin
            state <= state_next;
            expected <= burst_next;
        end

    // checker, one lane per latency
    // Word bit j is compared with burst bit j - L for the 16 bits of the burst, so a latency
    // above 8 compares fewer bits. A latency passes only if the bits it compared held both
    // levels, so an idle or dead DQ fails.
    logic [15:0] agree, both_levels;
    logic checked;
    logic [23:0] compared [16];
    logic [15:0] mismatch, levels_seen;

    always_comb
        for (int l = 0; l < 16; l++) begin
            compared[l] = mask & (24'h00ffff << l);
            mismatch[l] = |((word ^ (24'(expected) << l)) & compared[l]);
            levels_seen[l] = |(word & compared[l]) && |(~word & compared[l]);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            agree <= '1;
            both_levels <= '0;
            checked <= 1'b0;
        end else if (clear) begin
            agree <= '1;
            both_levels <= '0;
            checked <= 1'b0;
        end else if (check) begin
            agree <= agree & ~mismatch;
            both_levels <= both_levels | levels_seen;
            checked <= 1'b1;
        end

    // lowest passing latency
    always_comb begin
        pass = 1'b0;
        latency = '0;
        for (int l = 15; l >= 0; l--)
            if (checked && agree[l] && both_levels[l] && 4'(l) <= latency_max) begin
                pass = 1'b1;
                latency = 4'(l);
            end
    end

endmodule
