// orgalow_top as the link model runs it, with the training's state brought out for its trace
module orgalow_model_top #(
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
    output logic                  afen,

    output logic [2:0]            sequence_step,
    output logic [2:0]            train_state,
    output logic [2:0]            train_step,
    output logic [NUM_DQ-1:0]     train_pass
);

    orgalow_top #(.NUM_DQ(NUM_DQ)) dut (.*);

    assign sequence_step = dut.step;
    assign train_state = dut.training.state;
    assign train_step = dut.training.step;
    assign train_pass = dut.pass;

endmodule
