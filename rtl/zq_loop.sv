// ZQ calibration: binary search of the pull-down trim, then of the pull-up trim.
// The first replica's comparator is high while the pull-down is too weak, so a trial bit is
// kept when it reads high. The second replica's comparator is high while the pull-up is too
// strong, so there a trial bit is kept when it reads low. Each decision waits for the code to
// settle and then needs agree_count successive equal comparator samples.
module zq_loop (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       abort,
    input  logic [7:0] settle_cycles,
    input  logic [5:0] agree_count,

    input  logic       zq_pd_q,
    input  logic       zq_pu_q,

    output logic [5:0] pd,
    output logic [5:0] pu,
    output logic [5:0] found_pd,
    output logic [5:0] found_pu,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    localparam logic [5:0] CODE_RESET = 6'd32;

    logic pd_q, pu_q;

    sync2 #(.WIDTH(2)) comparator_sync (
        .clk(clk), .rst_n(rst_n), .d({zq_pd_q, zq_pu_q}), .q({pd_q, pu_q})
    );

    typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE} state_t;
    state_t state;
    logic pull_up;                    // searching pu
    logic [2:0] bit_index;
    logic [5:0] trial;
    logic [7:0] wait_count;
    logic [5:0] run_length;
    logic last_sample, seen_high, seen_low;
    logic sample, run_done, keep;
    logic [5:0] decided, trial_bit;

    assign sample = pull_up ? pu_q : pd_q;
    assign run_done = run_length != 6'd0 && sample == last_sample && run_length + 1'b1 >= agree_count;
    assign keep = pull_up ? !sample : sample;
    assign trial_bit = 6'd1 << bit_index;
    assign decided = keep ? trial : trial & ~trial_bit;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            pull_up <= 1'b0;
            bit_index <= '0;
            trial <= '0;
            found_pd <= CODE_RESET;
            found_pu <= CODE_RESET;
            wait_count <= '0;
            run_length <= '0;
            last_sample <= 1'b0;
            seen_high <= 1'b0;
            seen_low <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        pull_up <= 1'b0;
                        bit_index <= 3'd5;
                        trial <= 6'b100000;
                        wait_count <= settle_cycles;
                        seen_high <= 1'b0;
                        seen_low <= 1'b0;
                        fail <= 1'b0;
                    end

                SETTLE:
                    if (abort) begin
                        state <= IDLE;
                    end else if (wait_count == 8'd0) begin
                        state <= SAMPLE;
                        run_length <= '0;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end

                SAMPLE:
                    if (abort) begin
                        state <= IDLE;
                    end else if (!run_done) begin
                        run_length <= sample == last_sample ? run_length + 1'b1 : 6'd1;
                        last_sample <= sample;
                    end else begin
                        seen_high <= seen_high || sample;
                        seen_low <= seen_low || !sample;
                        wait_count <= settle_cycles;
                        state <= SETTLE;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 1'b1;
                            trial <= decided | (trial_bit >> 1);
                        end else begin
                            // a search whose comparator never changed sign has run into a code end
                            if (!(seen_high || sample) || !(seen_low || !sample)) fail <= 1'b1;
                            seen_high <= 1'b0;
                            seen_low <= 1'b0;
                            if (!pull_up) begin
                                found_pd <= decided;
                                pull_up <= 1'b1;
                                bit_index <= 3'd5;
                                trial <= 6'b100000;
                            end else begin
                                found_pu <= decided;
                                state <= IDLE;
                                done <= 1'b1;
                            end
                        end
                    end

                default: state <= IDLE;
            endcase
        end

    assign busy = state != IDLE;
    assign pd = (busy && !pull_up) ? trial : found_pd;
    assign pu = (busy && pull_up) ? trial : found_pu;

endmodule
