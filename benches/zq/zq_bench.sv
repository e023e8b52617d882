// orgalow_top for the ZQ bench, with a small controller in place of the system bus
module zq_bench #(
    parameter logic [7:0] RESET_CYCLES = 8'd2,
    parameter logic [7:0] SETTLE = 8'd2,
    parameter logic [5:0] AGREE = 6'd2,
    parameter int HOLD_CYCLES = 10
) (
    input  logic [4:0]  inputs,
    output logic [21:0] outputs
);

    logic clk, rst_n, zq_pd_q, zq_pu_q, keep_defaults;
    logic [5:0] pd, pu, zq_vref;
    logic zq_fail, zq_timeout, zq_over, drive_high;

    // One vector each way, MSB first in the deck, because vlnggen reorders a module's ports.
    assign {clk, rst_n, zq_pd_q, zq_pu_q, keep_defaults} = inputs;
    assign outputs = {pd, pu, zq_vref, zq_fail, zq_timeout, zq_over, drive_high};

    localparam logic [7:0] STATUS = 8'h01, RESET_CYCLES_ADDR = 8'h10, ZQ_SETTLE_ADDR = 8'h11,
        ZQ_AGREE_ADDR = 8'h12;

    logic bus_valid, bus_write, start;
    logic [7:0] bus_addr;
    logic [15:0] bus_wdata, status;
    logic [3:0] boot_count;
    logic [7:0] hold_count;

    orgalow_top #(.NUM_DQ(8)) dut (
        .clk(clk), .rst_n(rst_n),
        .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(status),
        .start(start), .done(), .busy(), .zq_fail(zq_fail), .zq_timeout(zq_timeout), .train_timeout(),
        .wr_valid(1'b0), .wr_data('0), .rd_req(1'b0), .rd_valid(), .rd_data(), .rd_cmd(),
        .tx_wclk(1'b0), .tx_dq(), .tx_dqs(), .tx_oe_dq(), .tx_oe_dqs(), .tx_rstb(), .tx_ck_en(), .odt(),
        .rx_rwclk('0), .rx_fwclk('0), .rx_rq('0), .rx_fq('0), .rx_rp('0), .rx_fp('0),
        .rx_rphase('0), .rx_fphase('0), .rx_rstb(), .rx_dqs_rstb(),
        .pd(pd), .pu(pu), .zq_vref(zq_vref), .zq_pd_q(zq_pd_q), .zq_pu_q(zq_pu_q),
        .dqs_delay(), .vref(), .fd(), .dq_vs(), .dqs_vs(), .afen()
    );

    // register writes, start, then STATUS polled every cycle
    // The noise-free comparator gives the same answer on every sample, so shorter settle and
    // agree counts than the reset values change the run time and not the codes.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) boot_count <= '0;
        else if (boot_count != 4'd15) boot_count <= boot_count + 1'b1;

    always_comb begin
        bus_valid = 1'b1;
        bus_write = 1'b0;
        bus_addr = STATUS;
        bus_wdata = '0;
        if (!keep_defaults)
            case (boot_count)
                4'd4: {bus_write, bus_addr, bus_wdata} = {1'b1, RESET_CYCLES_ADDR, 8'd0, RESET_CYCLES};
                4'd5: {bus_write, bus_addr, bus_wdata} = {1'b1, ZQ_SETTLE_ADDR, 8'd0, SETTLE};
                4'd6: {bus_write, bus_addr, bus_wdata} = {1'b1, ZQ_AGREE_ADDR, 10'd0, AGREE};
                default: ;
            endcase
    end

    assign start = boot_count == 4'd8;

    // The step field reads 3 (training) or 4 (done) once the ZQ step has ended, by the
    // loop's done or by its time-out.
    assign zq_over = status[10:8] == 3'd3 || status[10:8] == 3'd4;

    // driver input for the pull-up measurement, raised a while after the ZQ step
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hold_count <= '0;
            drive_high <= 1'b0;
        end else if (zq_over && !drive_high) begin
            hold_count <= hold_count + 1'b1;
            if (hold_count == 8'(HOLD_CYCLES - 1)) drive_high <= 1'b1;
        end

endmodule
