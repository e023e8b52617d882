// Start-up sequence, read sequence and write clocking of the slice.
// start runs reset, ZQ and read training in turn, each step with its own time-out in clk
// cycles. Every read, from training or from the controller, goes through one sequence: the
// read side is reset in the idle, the DQS receiver first, then rd_cmd, a wait for the burst,
// and the collect. A write releases the txser dividers while their clock is gated low, opens
// the gate, and closes it once the write FIFO has drained and the last byte has left.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic [7:0]  reset_cycles,
    input  logic [15:0] zq_timeout_cycles,
    input  logic [15:0] train_timeout_kcycles,
    input  logic [5:0]  read_latency,
    input  logic [5:0]  read_tail,
    input  logic [7:0]  write_timeout_cycles,

    output logic        busy,
    output logic        done,
    output logic [2:0]  step,
    output logic        zq_timeout,
    output logic        train_timeout,
    output logic        write_timeout,

    output logic        zq_start,
    output logic        zq_abort,
    input  logic        zq_done,
    output logic        train_start,
    output logic        train_abort,
    input  logic        train_done,

    // reads
    input  logic        train_read_req,
    input  logic        rd_req,
    output logic        rd_cmd,
    output logic        collect,
    output logic        check,
    output logic        check_clear,
    output logic        read_done,
    output logic        rd_valid,
    output logic [15:0] read_count,

    // writes
    input  logic        wr_valid,
    input  logic [3:0]  write_level,

    // slice controls
    output logic        rx_hold,
    output logic        rx_rstb,
    output logic        rx_dqs_rstb,
    output logic        odt,
    output logic        tx_rstb,
    output logic        tx_ck_en
);

    localparam logic [2:0] DRAIN_CYCLES = 3'd4;

    // start-up sequence
    typedef enum logic [2:0] {S_IDLE, S_RESET, S_ZQ, S_TRAIN, S_DONE} sequence_t;
    sequence_t state;
    logic [15:0] step_count;
    logic [9:0] prescale;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= S_IDLE;
            step_count <= '0;
            prescale <= '0;
            zq_start <= 1'b0;
            zq_abort <= 1'b0;
            train_start <= 1'b0;
            train_abort <= 1'b0;
            zq_timeout <= 1'b0;
            train_timeout <= 1'b0;
        end else begin
            zq_start <= 1'b0;
            zq_abort <= 1'b0;
            train_start <= 1'b0;
            train_abort <= 1'b0;
            case (state)
                S_IDLE, S_DONE:
                    if (start) begin
                        state <= S_RESET;
                        step_count <= {8'd0, reset_cycles};
                        zq_timeout <= 1'b0;
                        train_timeout <= 1'b0;
                    end

                S_RESET:
                    if (step_count == 16'd0) begin
                        state <= S_ZQ;
                        step_count <= zq_timeout_cycles;
                        zq_start <= 1'b1;
                    end else begin
                        step_count <= step_count - 1'b1;
                    end

                S_ZQ:
                    if (zq_done || step_count == 16'd0) begin
                        if (!zq_done) begin
                            zq_abort <= 1'b1;
                            zq_timeout <= 1'b1;
                        end
                        state <= S_TRAIN;
                        step_count <= train_timeout_kcycles;
                        prescale <= '0;
                        train_start <= 1'b1;
                    end else begin
                        step_count <= step_count - 1'b1;
                    end

                // training counts its time-out in units of 1024 cycles
                S_TRAIN:
                    if (train_done) begin
                        state <= S_DONE;
                    end else if (step_count == 16'd0 && !train_start) begin
                        train_abort <= 1'b1;
                        train_timeout <= 1'b1;
                        state <= S_DONE;
                    end else begin
                        prescale <= prescale + 1'b1;
                        if (prescale == 10'h3ff) step_count <= step_count - 1'b1;
                    end

                default: state <= S_IDLE;
            endcase
        end

    assign busy = state == S_RESET || state == S_ZQ || state == S_TRAIN;
    assign done = state == S_DONE;
    assign step = state;

    // writes
    typedef enum logic [1:0] {W_IDLE, W_CLOCK, W_RUN, W_STOP} write_t;
    write_t write_state;
    logic [7:0] write_wait;
    logic [2:0] drain;
    logic wr_valid_held;
    logic write_start;

    // a burst whose first word came while the gate was closing starts from the held copy
    assign write_start = write_state == W_IDLE && (wr_valid || wr_valid_held);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            write_state <= W_IDLE;
            write_wait <= '0;
            drain <= '0;
            wr_valid_held <= 1'b0;
            tx_rstb <= 1'b0;
            tx_ck_en <= 1'b0;
            write_timeout <= 1'b0;
        end else begin
            wr_valid_held <= wr_valid;
            if (start) write_timeout <= 1'b0;
            case (write_state)
                // txser must leave reset while its clock is held low
                W_IDLE:
                    if (write_start) begin
                        tx_rstb <= 1'b1;
                        write_state <= W_CLOCK;
                    end

                W_CLOCK: begin
                    tx_ck_en <= 1'b1;
                    write_wait <= '0;
                    drain <= '0;
                    write_state <= W_RUN;
                end

                W_RUN:
                    if (wr_valid || wr_valid_held) begin
                        write_wait <= '0;
                        drain <= '0;
                    end else if (write_level == 4'd0) begin
                        if (drain == DRAIN_CYCLES) begin
                            tx_ck_en <= 1'b0;
                            write_state <= W_STOP;
                        end else begin
                            drain <= drain + 1'b1;
                        end
                    end else if (write_wait == write_timeout_cycles) begin
                        write_timeout <= 1'b1;
                        tx_ck_en <= 1'b0;
                        write_state <= W_STOP;
                    end else begin
                        write_wait <= write_wait + 1'b1;
                    end

                default: begin
                    tx_rstb <= 1'b0;
                    write_state <= W_IDLE;
                end
            endcase
        end

    // reads
    typedef enum logic [3:0] {
        R_IDLE, R_HOLD, R_HOLD2, R_RELEASE_DQS, R_RELEASE, R_COMMAND, R_WAIT, R_COLLECT, R_CHECK, R_DONE
    } read_t;
    read_t read_state;
    logic [6:0] read_wait;
    logic [3:0] pending;
    logic controller_read;
    logic read_wanted;

    assign read_wanted = state == S_TRAIN ? train_read_req : (!busy && pending != 4'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_state <= R_IDLE;
            read_wait <= '0;
            pending <= '0;
            controller_read <= 1'b0;
            rd_cmd <= 1'b0;
            read_count <= '0;
        end else begin
            rd_cmd <= 1'b0;
            if (rd_req && pending != 4'hf) pending <= pending + 1'b1;
            case (read_state)
                R_IDLE:
                    if (read_wanted && write_state == W_IDLE && !write_start) begin
                        read_state <= R_HOLD;
                        controller_read <= state != S_TRAIN;
                        if (state != S_TRAIN) pending <= pending + (rd_req ? 4'd0 : 4'hf);
                    end
                R_HOLD: read_state <= R_HOLD2;
                R_HOLD2: read_state <= R_RELEASE_DQS;
                R_RELEASE_DQS: read_state <= R_RELEASE;
                R_RELEASE: begin
                    read_state <= R_COMMAND;
                    rd_cmd <= 1'b1;
                    read_count <= read_count + 1'b1;
                end
                R_COMMAND: begin
                    read_state <= R_WAIT;
                    read_wait <= 7'(read_latency) + 7'(read_tail);
                end
                R_WAIT:
                    if (read_wait == 7'd0) read_state <= R_COLLECT;
                    else read_wait <= read_wait - 1'b1;
                R_COLLECT: read_state <= R_CHECK;
                R_CHECK: read_state <= R_DONE;
                default: read_state <= R_IDLE;
            endcase
        end

    assign collect = read_state == R_COLLECT;
    assign check = read_state == R_CHECK;
    assign check_clear = read_state == R_HOLD && controller_read;
    assign read_done = read_state == R_DONE && !controller_read;
    assign rd_valid = read_state == R_CHECK && controller_read;

    // read-side resets and ODT
    // The DQS receiver and deser4 are held from the start of a write, and on every read are
    // reset again in the idle and released in turn, the receiver first.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rx_hold <= 1'b1;
            rx_rstb <= 1'b0;
            rx_dqs_rstb <= 1'b0;
            odt <= 1'b0;
        end else if (write_start) begin
            rx_hold <= 1'b1;
            rx_rstb <= 1'b0;
            rx_dqs_rstb <= 1'b0;
            odt <= 1'b0;
        end else begin
            case (read_state)
                R_HOLD: begin
                    rx_hold <= 1'b1;
                    rx_rstb <= 1'b0;
                    rx_dqs_rstb <= 1'b0;
                    odt <= 1'b1;
                end
                R_RELEASE_DQS: rx_dqs_rstb <= 1'b1;
                R_RELEASE: begin
                    rx_hold <= 1'b0;
                    rx_rstb <= 1'b1;
                end
                default: ;
            endcase
        end

endmodule
