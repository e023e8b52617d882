// Orgalow logic: register block, start-up sequence, ZQ loop, read training and the word paths
module orgalow_top #(
    parameter int NUM_DQ = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  bus_valid,
    input  logic                  bus_write,
    input  logic [7:0]            bus_addr,
    input  logic [15:0]           bus_wdata,
    output logic [15:0]           bus_rdata,

    input  logic                  start,
    output logic                  done,
    output logic                  busy,
    output logic                  zq_fail,
    output logic                  zq_timeout,
    output logic [NUM_DQ-1:0]     train_timeout,

    input  logic                  wr_valid,
    input  logic [NUM_DQ*16-1:0]  wr_data,
    input  logic                  rd_req,
    output logic                  rd_valid,
    output logic [NUM_DQ*16-1:0]  rd_data,
    output logic                  rd_cmd,

    input  logic                  tx_wclk,
    output logic [NUM_DQ*8-1:0]   tx_dq,
    output logic [7:0]            tx_dqs,
    output logic                  tx_oe_dq,
    output logic                  tx_oe_dqs,
    output logic                  tx_rstb,
    output logic                  tx_ck_en,
    output logic                  odt,

    input  logic [NUM_DQ-1:0]     rx_rwclk,
    input  logic [NUM_DQ-1:0]     rx_fwclk,
    input  logic [NUM_DQ*4-1:0]   rx_rq,
    input  logic [NUM_DQ*4-1:0]   rx_fq,
    input  logic [NUM_DQ*3-1:0]   rx_rp,
    input  logic [NUM_DQ*3-1:0]   rx_fp,
    input  logic [NUM_DQ-1:0]     rx_rphase,
    input  logic [NUM_DQ-1:0]     rx_fphase,
    output logic                  rx_rstb,
    output logic                  rx_dqs_rstb,

    output logic [5:0]            pd,
    output logic [5:0]            pu,
    output logic [5:0]            zq_vref,
    input  logic                  zq_pd_q,
    input  logic                  zq_pu_q,

    output logic [NUM_DQ*7-1:0]   dqs_delay,
    output logic [NUM_DQ*6-1:0]   vref,
    output logic [NUM_DQ*5-1:0]   fd,
    output logic [1:0]            dq_vs,
    output logic [1:0]            dqs_vs,
    output logic                  afen
);

    // PRBS7 seeds of the DRAM's read patterns, DQ0 in the lowest bits
    localparam logic [55:0] SEEDS = {7'h0f, 7'h66, 7'h39, 7'h5a, 7'h13, 7'h4b, 7'h25, 7'h7f};

    logic rst_sys_n;

    reset_sync system_reset (.clk(clk), .rst_n(rst_n), .rst_n_out(rst_sys_n));

    // registers
    logic register_start;
    logic [5:0] read_latency, read_tail, zq_agree;
    logic [3:0] reads_per_point, latency_max;
    logic [6:0] train_window;
    logic [15:0] train_timeout_kcycles, zq_timeout_cycles;
    logic [7:0] reset_cycles, zq_settle, write_timeout_cycles;
    logic [15:0] status, read_count;
    logic pd_force, pu_force;
    logic [5:0] pd_override, pu_override;
    logic [NUM_DQ-1:0] delay_force, vref_force, fd_force;
    logic [NUM_DQ*7-1:0] delay_override;
    logic [NUM_DQ*6-1:0] vref_override;
    logic [NUM_DQ*5-1:0] fd_override;
    logic [NUM_DQ-1:0] read_pass;
    logic [5:0] found_pd, found_pu;
    logic [NUM_DQ*7-1:0] trained_delay;
    logic [NUM_DQ*6-1:0] trained_vref, vref_first, vref_last;
    logic [NUM_DQ*5-1:0] trained_fd;
    logic [NUM_DQ*4-1:0] trained_latency, checker_latency;
    logic [NUM_DQ*8-1:0] delay_run;

    regs #(.NUM_DQ(NUM_DQ)) registers (
        .clk(clk), .rst_n(rst_sys_n),
        .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata),
        .start(register_start), .read_latency(read_latency), .read_tail(read_tail),
        .reads_per_point(reads_per_point), .train_window(train_window), .latency_max(latency_max),
        .train_timeout_kcycles(train_timeout_kcycles), .reset_cycles(reset_cycles), .zq_settle(zq_settle),
        .zq_agree(zq_agree), .zq_timeout_cycles(zq_timeout_cycles), .write_timeout_cycles(write_timeout_cycles),
        .zq_vref(zq_vref), .dq_vs(dq_vs), .dqs_vs(dqs_vs), .afen(afen),
        .pd_force(pd_force), .pd_override(pd_override), .pu_force(pu_force), .pu_override(pu_override),
        .delay_force(delay_force), .delay_override(delay_override), .vref_force(vref_force),
        .vref_override(vref_override), .fd_force(fd_force), .fd_override(fd_override),
        .status(status), .train_flags(train_timeout), .read_pass(read_pass), .read_count(read_count),
        .pd(found_pd), .pu(found_pu), .delay(trained_delay), .vref(trained_vref), .fd(trained_fd),
        .latency(trained_latency), .delay_run(delay_run), .vref_first(vref_first), .vref_last(vref_last)
    );

    // sequencer
    logic zq_start, zq_abort, zq_done, unused_zq_busy, zq_search_fail;
    logic train_start, train_abort, train_done, train_timed_out, unused_train_busy;
    logic train_read_req, read_done, point_clear, check_clear, collect, check;
    logic rx_hold, write_timeout;
    logic [2:0] step;
    logic [3:0] write_level;
    logic write_full, write_overflow;
    logic [NUM_DQ-1:0] train_fail;

    sequencer sequence_control (
        .clk(clk), .rst_n(rst_sys_n),
        .start(start || register_start), .reset_cycles(reset_cycles), .zq_timeout_cycles(zq_timeout_cycles),
        .train_timeout_kcycles(train_timeout_kcycles), .read_latency(read_latency), .read_tail(read_tail),
        .write_timeout_cycles(write_timeout_cycles),
        .busy(busy), .done(done), .step(step), .zq_timeout(zq_timeout), .train_timeout(train_timed_out),
        .write_timeout(write_timeout),
        .zq_start(zq_start), .zq_abort(zq_abort), .zq_done(zq_done),
        .train_start(train_start), .train_abort(train_abort), .train_done(train_done),
        .train_read_req(train_read_req), .rd_req(rd_req), .rd_cmd(rd_cmd), .collect(collect), .check(check),
        .check_clear(check_clear), .read_done(read_done), .rd_valid(rd_valid), .read_count(read_count),
        .wr_valid(wr_valid), .write_level(write_level),
        .rx_hold(rx_hold), .rx_rstb(rx_rstb), .rx_dqs_rstb(rx_dqs_rstb), .odt(odt),
        .tx_rstb(tx_rstb), .tx_ck_en(tx_ck_en)
    );

    assign zq_fail = zq_search_fail || zq_timeout;
    assign train_timeout = train_fail;

    // sticky write overflow, cleared by start
    always_ff @(posedge clk or negedge rst_sys_n)
        if (!rst_sys_n) write_overflow <= 1'b0;
        else if (start || register_start) write_overflow <= 1'b0;
        else if (write_full && wr_valid) write_overflow <= 1'b1;

    assign status = {5'd0, step, 1'b0, write_overflow, write_timeout, train_timed_out, zq_timeout,
                     zq_search_fail, done, busy};

    // ZQ
    logic [5:0] search_pd, search_pu;

    zq_loop zq (
        .clk(clk), .rst_n(rst_sys_n), .start(zq_start), .abort(zq_abort),
        .settle_cycles(zq_settle), .agree_count(zq_agree), .zq_pd_q(zq_pd_q), .zq_pu_q(zq_pu_q),
        .pd(search_pd), .pu(search_pu), .found_pd(found_pd), .found_pu(found_pu),
        .busy(unused_zq_busy), .done(zq_done), .fail(zq_search_fail)
    );

    assign pd = pd_force ? pd_override : search_pd;
    assign pu = pu_force ? pu_override : search_pu;

    // read training
    logic [NUM_DQ-1:0] pass;

    read_train #(.NUM_DQ(NUM_DQ)) training (
        .clk(clk), .rst_n(rst_sys_n), .start(train_start), .abort(train_abort),
        .reads_per_point(reads_per_point), .window(train_window),
        .read_req(train_read_req), .read_done(read_done), .point_clear(point_clear), .pass(pass),
        .checker_latency(checker_latency),
        .busy(unused_train_busy), .done(train_done), .fail(train_fail),
        .delay(trained_delay), .vref(trained_vref), .fd(trained_fd), .latency(trained_latency),
        .delay_run(delay_run), .vref_first(vref_first), .vref_last(vref_last)
    );

    // write path
    ser16to8 #(.NUM_DQ(NUM_DQ)) write_path (
        .clk(clk), .clk_rst_n(rst_sys_n), .rst_n(rst_n),
        .wr_valid(wr_valid), .wr_data(wr_data), .write_level(write_level), .write_full(write_full),
        .tx_wclk(tx_wclk), .tx_dq(tx_dq), .tx_dqs(tx_dqs), .tx_oe_dq(tx_oe_dq), .tx_oe_dqs(tx_oe_dqs)
    );

    // read path and checkers, one for each DQ
    for (genvar i = 0; i < NUM_DQ; i++) begin : lane
        logic [23:0] word, mask;
        logic [15:0] aligned, unused_expected;

        des8to16 deserialiser (
            .clk(clk), .rst_n(rst_sys_n), .rx_hold(rx_hold),
            .rx_rwclk(rx_rwclk[i]), .rx_fwclk(rx_fwclk[i]), .rx_rq(rx_rq[4*i +: 4]), .rx_fq(rx_fq[4*i +: 4]),
            .rx_rp(rx_rp[3*i +: 3]), .rx_fp(rx_fp[3*i +: 3]), .rx_rphase(rx_rphase[i]), .rx_fphase(rx_fphase[i]),
            .collect(collect), .latency(trained_latency[4*i +: 4]),
            .word(word), .mask(mask), .aligned(aligned)
        );

        prbs7 #(.SEED(SEEDS[7*(i % 8) +: 7])) pattern (
            .clk(clk), .rst_n(rst_sys_n), .advance(rd_cmd), .clear(point_clear || check_clear),
            .check(check), .word(word), .mask(mask), .latency_max(latency_max),
            .expected(unused_expected), .pass(pass[i]), .latency(checker_latency[4*i +: 4])
        );

        assign rd_data[16*i +: 16] = aligned;
        assign read_pass[i] = pass[i];

        assign dqs_delay[7*i +: 7] = delay_force[i] ? delay_override[7*i +: 7] : trained_delay[7*i +: 7];
        assign vref[6*i +: 6] = vref_force[i] ? vref_override[6*i +: 6] : trained_vref[6*i +: 6];
        assign fd[5*i +: 5] = fd_force[i] ? fd_override[5*i +: 5] : trained_fd[5*i +: 5];
    end

endmodule
