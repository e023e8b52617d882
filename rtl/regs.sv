// Register block on the synchronous bus: controls, codes, overrides, status and flags
module regs #(
    parameter int NUM_DQ = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  bus_valid,
    input  logic                  bus_write,
    input  logic [7:0]            bus_addr,
    input  logic [15:0]           bus_wdata,
    output logic [15:0]           bus_rdata,

    // controls
    output logic                  start,
    output logic [5:0]            read_latency,
    output logic [5:0]            read_tail,
    output logic [3:0]            reads_per_point,
    output logic [6:0]            train_window,
    output logic [3:0]            latency_max,
    output logic [15:0]           train_timeout_kcycles,
    output logic [7:0]            reset_cycles,
    output logic [7:0]            zq_settle,
    output logic [5:0]            zq_agree,
    output logic [15:0]           zq_timeout_cycles,
    output logic [7:0]            write_timeout_cycles,
    output logic [5:0]            zq_vref,
    output logic [1:0]            dq_vs,
    output logic [1:0]            dqs_vs,
    output logic                  afen,

    // overrides, each with its enable
    output logic                  pd_force,
    output logic [5:0]            pd_override,
    output logic                  pu_force,
    output logic [5:0]            pu_override,
    output logic [NUM_DQ-1:0]     delay_force,
    output logic [NUM_DQ*7-1:0]   delay_override,
    output logic [NUM_DQ-1:0]     vref_force,
    output logic [NUM_DQ*6-1:0]   vref_override,
    output logic [NUM_DQ-1:0]     fd_force,
    output logic [NUM_DQ*5-1:0]   fd_override,

    // status
    input  logic [15:0]           status,
    input  logic [NUM_DQ-1:0]     train_flags,
    input  logic [NUM_DQ-1:0]     read_pass,
    input  logic [15:0]           read_count,
    input  logic [5:0]            pd,
    input  logic [5:0]            pu,
    input  logic [NUM_DQ*7-1:0]   delay,
    input  logic [NUM_DQ*6-1:0]   vref,
    input  logic [NUM_DQ*5-1:0]   fd,
    input  logic [NUM_DQ*4-1:0]   latency,
    input  logic [NUM_DQ*8-1:0]   delay_run,
    input  logic [NUM_DQ*6-1:0]   vref_first,
    input  logic [NUM_DQ*6-1:0]   vref_last
);

    localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, TRAIN_FLAGS = 8'h02, READ_PASS = 8'h03,
        READ_COUNT = 8'h04, READ_LATENCY = 8'h08, READ_TAIL = 8'h09, READS_PER_POINT = 8'h0a,
        TRAIN_WINDOW = 8'h0b, LATENCY_MAX = 8'h0c, TRAIN_TIMEOUT = 8'h0d, RESET_CYCLES = 8'h10,
        ZQ_SETTLE = 8'h11, ZQ_AGREE = 8'h12, ZQ_TIMEOUT = 8'h13, WRITE_TIMEOUT = 8'h14,
        ZQ_VREF = 8'h18, AFE = 8'h19, PD = 8'h1a, PU = 8'h1b, PD_OVERRIDE = 8'h1c,
        PU_OVERRIDE = 8'h1d;

    // one table of eight for each DQ code
    localparam logic [4:0] DQS_DELAY = 5'h04, VREF = 5'h05, FD = 5'h06, LATENCY = 5'h07,
        DQS_DELAY_OVERRIDE = 5'h08, VREF_OVERRIDE = 5'h09, FD_OVERRIDE = 5'h0a, DELAY_RUN = 5'h0b,
        VREF_RUN = 5'h0c;

    logic write, read;
    logic [4:0] table_id;
    logic [2:0] lane;

    assign write = bus_valid && bus_write;
    assign read = bus_valid && !bus_write;
    assign table_id = bus_addr[7:3];
    assign lane = bus_addr[2:0];

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start <= 1'b0;
            read_latency <= 6'd4;
            read_tail <= 6'd3;
            reads_per_point <= 4'd4;
            train_window <= 7'd48;
            latency_max <= 4'd8;
            train_timeout_kcycles <= 16'd1024;
            reset_cycles <= 8'd16;
            zq_settle <= 8'd8;
            zq_agree <= 6'd16;
            zq_timeout_cycles <= 16'd4096;
            write_timeout_cycles <= 8'd64;
            zq_vref <= 6'd42;
            dq_vs <= 2'd1;
            dqs_vs <= 2'd3;
            afen <= 1'b1;
            {pd_force, pd_override, pu_force, pu_override} <= '0;
            {delay_force, delay_override, vref_force, vref_override, fd_force, fd_override} <= '0;
        end else begin
            start <= write && bus_addr == CTRL && bus_wdata[0];
            if (write)
                case (bus_addr)
                    READ_LATENCY: read_latency <= bus_wdata[5:0];
                    READ_TAIL: read_tail <= bus_wdata[5:0];
                    READS_PER_POINT: reads_per_point <= bus_wdata[3:0];
                    TRAIN_WINDOW: train_window <= bus_wdata[6:0];
                    LATENCY_MAX: latency_max <= bus_wdata[3:0];
                    TRAIN_TIMEOUT: train_timeout_kcycles <= bus_wdata;
                    RESET_CYCLES: reset_cycles <= bus_wdata[7:0];
                    ZQ_SETTLE: zq_settle <= bus_wdata[7:0];
                    ZQ_AGREE: zq_agree <= bus_wdata[5:0];
                    ZQ_TIMEOUT: zq_timeout_cycles <= bus_wdata;
                    WRITE_TIMEOUT: write_timeout_cycles <= bus_wdata[7:0];
                    ZQ_VREF: zq_vref <= bus_wdata[5:0];
                    AFE: {afen, dqs_vs, dq_vs} <= bus_wdata[4:0];
                    PD_OVERRIDE: {pd_force, pd_override} <= {bus_wdata[15], bus_wdata[5:0]};
                    PU_OVERRIDE: {pu_force, pu_override} <= {bus_wdata[15], bus_wdata[5:0]};
                    default:
                        case (table_id)
                            DQS_DELAY_OVERRIDE: {delay_force[lane], delay_override[7*lane +: 7]} <= {bus_wdata[15], bus_wdata[6:0]};
                            VREF_OVERRIDE: {vref_force[lane], vref_override[6*lane +: 6]} <= {bus_wdata[15], bus_wdata[5:0]};
                            FD_OVERRIDE: {fd_force[lane], fd_override[5*lane +: 5]} <= {bus_wdata[15], bus_wdata[4:0]};
                            default: ;
                        endcase
                endcase
        end

    // reads, registered
    logic [15:0] value;

    always_comb begin
        value = '0;
        case (bus_addr)
            STATUS: value = status;
            TRAIN_FLAGS: value = 16'(train_flags);
            READ_PASS: value = 16'(read_pass);
            READ_COUNT: value = read_count;
            READ_LATENCY: value = 16'(read_latency);
            READ_TAIL: value = 16'(read_tail);
            READS_PER_POINT: value = 16'(reads_per_point);
            TRAIN_WINDOW: value = 16'(train_window);
            LATENCY_MAX: value = 16'(latency_max);
            TRAIN_TIMEOUT: value = train_timeout_kcycles;
            RESET_CYCLES: value = 16'(reset_cycles);
            ZQ_SETTLE: value = 16'(zq_settle);
            ZQ_AGREE: value = 16'(zq_agree);
            ZQ_TIMEOUT: value = zq_timeout_cycles;
            WRITE_TIMEOUT: value = 16'(write_timeout_cycles);
            ZQ_VREF: value = 16'(zq_vref);
            AFE: value = 16'({afen, dqs_vs, dq_vs});
            PD: value = 16'(pd);
            PU: value = 16'(pu);
            PD_OVERRIDE: value = {pd_force, 9'd0, pd_override};
            PU_OVERRIDE: value = {pu_force, 9'd0, pu_override};
            default:
                case (table_id)
                    DQS_DELAY: value = 16'(delay[7*lane +: 7]);
                    VREF: value = 16'(vref[6*lane +: 6]);
                    FD: value = 16'(fd[5*lane +: 5]);
                    LATENCY: value = 16'(latency[4*lane +: 4]);
                    DQS_DELAY_OVERRIDE: value = {delay_force[lane], 8'd0, delay_override[7*lane +: 7]};
                    VREF_OVERRIDE: value = {vref_force[lane], 9'd0, vref_override[6*lane +: 6]};
                    FD_OVERRIDE: value = {fd_force[lane], 10'd0, fd_override[5*lane +: 5]};
                    DELAY_RUN: value = 16'(delay_run[8*lane +: 8]);
                    VREF_RUN: value = {2'b00, vref_last[6*lane +: 6], 2'b00, vref_first[6*lane +: 6]};
                    default: ;
                endcase
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bus_rdata <= '0;
        else if (read) bus_rdata <= value;

endmodule
