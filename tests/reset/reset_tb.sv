// Reset test: every output of orgalow_top must be known after reset
`timescale 1ns / 1ps

module reset_tb;

    localparam int NUM_DQ = 8;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic tx_wclk = 1'b0;
    logic [NUM_DQ-1:0] rx_rwclk = '0, rx_fwclk = '0;
    logic word_clocks_run = 1'b0;

    logic bus_valid = 1'b0, bus_write = 1'b0;
    logic [7:0] bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic start = 1'b0, wr_valid = 1'b0, rd_req = 1'b0;
    logic [NUM_DQ*16-1:0] wr_data = '0;
    logic [NUM_DQ*4-1:0] rx_rq = '0, rx_fq = '0;
    logic [NUM_DQ*3-1:0] rx_rp = '0, rx_fp = '0;
    logic [NUM_DQ-1:0] rx_rphase = '0, rx_fphase = '0;
    logic zq_pd_q = 1'b0, zq_pu_q = 1'b0;

    wire [15:0] bus_rdata;
    wire done, busy, zq_fail, zq_timeout, rd_valid, rd_cmd;
    wire [NUM_DQ-1:0] train_timeout;
    wire [NUM_DQ*16-1:0] rd_data;
    wire [NUM_DQ*8-1:0] tx_dq;
    wire [7:0] tx_dqs;
    wire tx_oe_dq, tx_oe_dqs, tx_rstb, tx_ck_en, odt, rx_rstb, rx_dqs_rstb, afen;
    wire [5:0] pd, pu, zq_vref;
    wire [NUM_DQ*7-1:0] dqs_delay;
    wire [NUM_DQ*6-1:0] vref;
    wire [NUM_DQ*5-1:0] fd;
    wire [1:0] dq_vs, dqs_vs;

    orgalow_top #(.NUM_DQ(NUM_DQ)) dut (.*);

    // clocks: 100 MHz system clock, 200 MHz word clocks at unrelated phases
    always #5 clk = !clk;
    always #2.5 if (word_clocks_run) tx_wclk = !tx_wclk;
    initial begin
        #1.3;
        forever #2.5 if (word_clocks_run) rx_rwclk = ~rx_rwclk;
    end
    initial begin
        #1.925;
        forever #2.5 if (word_clocks_run) rx_fwclk = ~rx_fwclk;
    end

    // deser4 words and comparator outputs change with their clocks
    always @(negedge rx_rwclk[0]) rx_rq <= {rx_rq[NUM_DQ*4-2:0], !rx_rq[NUM_DQ*4-1]};
    always @(negedge rx_fwclk[0]) rx_fq <= {rx_fq[NUM_DQ*4-2:0], !rx_fq[NUM_DQ*4-1]};
    always @(posedge rx_rwclk[0]) rx_rp <= {rx_rp[NUM_DQ*3-2:0], !rx_rp[NUM_DQ*3-1]};
    always @(posedge rx_fwclk[0]) rx_fp <= {rx_fp[NUM_DQ*3-2:0], !rx_fp[NUM_DQ*3-1]};
    always @(posedge rx_rwclk[0]) rx_rphase <= ~rx_rphase;
    always @(posedge rx_fwclk[0]) rx_fphase <= ~rx_fphase;

    // unknown output bits, counted once each
    localparam int OUTPUTS = 32;
    logic [255:0] seen [OUTPUTS];
    int width [OUTPUTS];
    string name [OUTPUTS];
    logic checking = 1'b0;

    function automatic void note(input int index, input string port, input int bits, input logic [255:0] value);
        name[index] = port;
        width[index] = bits;
        for (int b = 0; b < bits; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1) seen[index][b] = 1'b1;
    endfunction

    task automatic check_outputs;
        note(0, "bus_rdata", 16, bus_rdata);
        note(1, "done", 1, done);
        note(2, "busy", 1, busy);
        note(3, "zq_fail", 1, zq_fail);
        note(4, "zq_timeout", 1, zq_timeout);
        note(5, "train_timeout", NUM_DQ, train_timeout);
        note(6, "rd_valid", 1, rd_valid);
        note(7, "rd_data", NUM_DQ*16, rd_data);
        note(8, "rd_cmd", 1, rd_cmd);
        note(9, "tx_dq", NUM_DQ*8, tx_dq);
        note(10, "tx_dqs", 8, tx_dqs);
        note(11, "tx_oe_dq", 1, tx_oe_dq);
        note(12, "tx_oe_dqs", 1, tx_oe_dqs);
        note(13, "tx_rstb", 1, tx_rstb);
        note(14, "tx_ck_en", 1, tx_ck_en);
        note(15, "odt", 1, odt);
        note(16, "rx_rstb", 1, rx_rstb);
        note(17, "rx_dqs_rstb", 1, rx_dqs_rstb);
        note(18, "pd", 6, pd);
        note(19, "pu", 6, pu);
        note(20, "zq_vref", 6, zq_vref);
        note(21, "dqs_delay", NUM_DQ*7, dqs_delay);
        note(22, "vref", NUM_DQ*6, vref);
        note(23, "fd", NUM_DQ*5, fd);
        note(24, "dq_vs", 2, dq_vs);
        note(25, "dqs_vs", 2, dqs_vs);
        note(26, "afen", 1, afen);
    endtask

    always @(negedge clk) if (checking) check_outputs();
    always @(posedge tx_wclk) if (checking) check_outputs();

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic bus_write_word(input logic [7:0] address, input logic [15:0] data);
        @(posedge clk);
        #1 bus_valid = 1'b1;
        bus_write = 1'b1;
        bus_addr = address;
        bus_wdata = data;
        @(posedge clk);
        #1 bus_valid = 1'b0;
        bus_write = 1'b0;
    endtask

    // some traffic after the release: a write, the start-up sequence and a read
    task automatic traffic;
        bus_write_word(8'h13, 16'd200);
        bus_write_word(8'h0d, 16'd2);
        @(posedge clk);
        #1 wr_valid = 1'b1;
        wr_data = {NUM_DQ{16'ha5c3}};
        cycles(3);
        #1 wr_valid = 1'b0;
        cycles(40);
        #1 start = 1'b1;
        cycles(1);
        #1 start = 1'b0;
        cycles(1200);
        #1 rd_req = 1'b1;
        cycles(1);
        #1 rd_req = 1'b0;
        cycles(60);
        bus_valid = 1'b1;
        bus_addr = 8'h01;
        cycles(1);
        #1 bus_valid = 1'b0;
        cycles(4);
    endtask

    int unknown;

    initial begin
        for (int i = 0; i < OUTPUTS; i++) begin
            seen[i] = '0;
            width[i] = 0;
            name[i] = "";
        end

        // power-up with the word clocks stopped, as they are in reset
        #0.5 rst_n = 1'b0;
        cycles(20);
        #3.7 rst_n = 1'b1;
        checking = 1'b1;
        cycles(100);
        word_clocks_run = 1'b1;
        cycles(100);
        traffic();

        // reset again with every clock running, asserted between clock edges
        #2.1 rst_n = 1'b0;
        checking = 1'b0;
        cycles(20);
        #4.4 rst_n = 1'b1;
        checking = 1'b1;
        cycles(100);
        traffic();

        // reset with the word clocks stopped during it and after it
        word_clocks_run = 1'b0;
        cycles(5);
        #1.1 rst_n = 1'b0;
        checking = 1'b0;
        cycles(20);
        #2.9 rst_n = 1'b1;
        checking = 1'b1;
        cycles(200);

        unknown = 0;
        for (int i = 0; i < OUTPUTS; i++)
            for (int b = 0; b < width[i]; b++)
                if (seen[i][b]) begin
                    unknown++;
                    $display("unknown: %s[%0d]", name[i], b);
                end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
