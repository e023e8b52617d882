// Write path from the system clock to the txser word clock.
// Each system-clock word carries 16 bits for every DQ together with the strobe pattern and
// both output enables, so the strobe, DQ and the enables pass the FIFO and the half-word split
// together and bit 0 meets the same strobe edge whatever the phase between clk and tx_wclk.
// A burst opens with a preamble entry whose upper byte toggles the strobe, and the enables
// are delayed here to line up with the txser output, which runs 6 UI behind its input.
module ser16to8 #(
    parameter int NUM_DQ = 8
) (
    input  logic                  clk,
    input  logic                  clk_rst_n,
    input  logic                  rst_n,

    input  logic                  wr_valid,
    input  logic [NUM_DQ*16-1:0]  wr_data,
    output logic [3:0]            write_level,
    output logic                  write_full,

    input  logic                  tx_wclk,
    output logic [NUM_DQ*8-1:0]   tx_dq,
    output logic [7:0]            tx_dqs,
    output logic                  tx_oe_dq,
    output logic                  tx_oe_dqs
);

    // entry: {oe_dqs[1:0], oe_dq[1:0], dqs[15:0], dq}, index 0 the byte sent first
    localparam int ENTRY_BITS = NUM_DQ * 16 + 20;
    localparam logic [15:0] STROBE_PREAMBLE = 16'h5000;
    localparam logic [15:0] STROBE_BURST = 16'h5555;

    // burst framing
    logic wr_valid_held;
    logic [NUM_DQ*16-1:0] wr_data_held;
    logic burst_start, push;
    logic [ENTRY_BITS-1:0] entry_in;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            wr_valid_held <= 1'b0;
            wr_data_held <= '0;
        end else begin
            wr_valid_held <= wr_valid;
            if (wr_valid) wr_data_held <= wr_data;
        end

    assign burst_start = wr_valid && !wr_valid_held;
    assign push = burst_start || wr_valid_held;
    assign entry_in = burst_start ? {2'b10, 2'b00, STROBE_PREAMBLE, {NUM_DQ*16{1'b0}}}
                                  : {2'b11, 2'b11, STROBE_BURST, wr_data_held};

    // FIFO
    logic tx_rst_n, pop;
    logic [ENTRY_BITS-1:0] entry;
    logic [3:0] read_level;

    reset_sync tx_reset (.clk(tx_wclk), .rst_n(rst_n), .rst_n_out(tx_rst_n));

    async_fifo #(.WIDTH(ENTRY_BITS), .ADDR_BITS(3)) fifo (
        .write_clk(clk), .write_rst_n(clk_rst_n), .push(push), .write_data(entry_in),
        .full(write_full), .write_level(write_level),
        .read_clk(tx_wclk), .read_rst_n(tx_rst_n), .read_clear(1'b0), .pop(pop),
        .read_data(entry), .read_level(read_level)
    );

    // half-word split
    // A stopped burst restarts only with two entries in view, so that a late pointer
    // synchroniser cannot empty the FIFO in the middle of the next burst.
    logic running, upper_next;
    logic [NUM_DQ*8-1:0] upper_dq, byte_dq;
    logic [7:0] upper_dqs, byte_dqs;
    logic upper_oe_dq, upper_oe_dqs, byte_oe_dq, byte_oe_dqs;
    logic oe_dq_1, oe_dq_2, oe_dqs_1, oe_dqs_2;
    logic take;

    assign take = !upper_next && (running ? read_level != 4'd0 : read_level >= 4'd2);
    assign pop = take;

    always_ff @(posedge tx_wclk or negedge tx_rst_n)
        if (!tx_rst_n) begin
            running <= 1'b0;
            upper_next <= 1'b0;
            upper_dq <= '0;
            upper_dqs <= '0;
            upper_oe_dq <= 1'b0;
            upper_oe_dqs <= 1'b0;
            byte_dq <= '0;
            byte_dqs <= '0;
            byte_oe_dq <= 1'b0;
            byte_oe_dqs <= 1'b0;
            oe_dq_1 <= 1'b0;
            oe_dq_2 <= 1'b0;
            oe_dqs_1 <= 1'b0;
            oe_dqs_2 <= 1'b0;
        end else begin
            oe_dq_1 <= byte_oe_dq;
            oe_dq_2 <= oe_dq_1;
            oe_dqs_1 <= byte_oe_dqs;
            oe_dqs_2 <= oe_dqs_1;
            if (upper_next) begin
                upper_next <= 1'b0;
                byte_dq <= upper_dq;
                byte_dqs <= upper_dqs;
                byte_oe_dq <= upper_oe_dq;
                byte_oe_dqs <= upper_oe_dqs;
            end else if (take) begin
                running <= 1'b1;
                upper_next <= 1'b1;
                for (int i = 0; i < NUM_DQ; i++) begin
                    byte_dq[8*i +: 8] <= entry[16*i +: 8];
                    upper_dq[8*i +: 8] <= entry[16*i + 8 +: 8];
                end
                byte_dqs <= entry[NUM_DQ*16 +: 8];
                upper_dqs <= entry[NUM_DQ*16 + 8 +: 8];
                byte_oe_dq <= entry[NUM_DQ*16 + 16];
                upper_oe_dq <= entry[NUM_DQ*16 + 17];
                byte_oe_dqs <= entry[NUM_DQ*16 + 18];
                upper_oe_dqs <= entry[NUM_DQ*16 + 19];
            end else begin
                running <= 1'b0;
                byte_dq <= '0;
                byte_dqs <= '0;
                byte_oe_dq <= 1'b0;
                byte_oe_dqs <= 1'b0;
            end
        end

    // launch on the falling edge
    // A byte launched here reaches the line 1.25 word-clock periods later, so each enable is
    // launched one byte late and held one byte longer to cover the byte on the line.
    always_ff @(negedge tx_wclk or negedge tx_rst_n)
        if (!tx_rst_n) begin
            tx_dq <= '0;
            tx_dqs <= '0;
            tx_oe_dq <= 1'b0;
            tx_oe_dqs <= 1'b0;
        end else begin
            tx_dq <= byte_dq;
            tx_dqs <= byte_dqs;
            tx_oe_dq <= oe_dq_1 || oe_dq_2;
            tx_oe_dqs <= oe_dqs_1 || oe_dqs_2;
        end

endmodule
