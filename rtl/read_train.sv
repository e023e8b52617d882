// Read training of all DQ at once. We sweep the DQS delay at Vref code 19 and centre each DQ on
// its widest contiguous pass run, the two ends of the line counting as separate runs, then take
// the middle of the Vref pass run at that delay, or where the run reaches code 0 or 63 the Vref
// code whose DQS-delay run is widest. Last we keep the fd code with the widest DQS-delay run and
// centre the delay again over the whole line. A DQ with no pass run of 8 codes is flagged.
module read_train #(
    parameter int NUM_DQ = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  start,
    input  logic                  abort,
    input  logic [3:0]            reads_per_point,
    input  logic [6:0]            window,

    output logic                  read_req,
    input  logic                  read_done,
    output logic                  point_clear,
    input  logic [NUM_DQ-1:0]     pass,
    input  logic [NUM_DQ*4-1:0]   checker_latency,

    output logic                  busy,
    output logic                  done,
    output logic [NUM_DQ-1:0]     fail,

    output logic [NUM_DQ*7-1:0]   delay,
    output logic [NUM_DQ*6-1:0]   vref,
    output logic [NUM_DQ*5-1:0]   fd,
    output logic [NUM_DQ*4-1:0]   latency,
    output logic [NUM_DQ*8-1:0]   delay_run,
    output logic [NUM_DQ*6-1:0]   vref_first,
    output logic [NUM_DQ*6-1:0]   vref_last
);

    localparam logic [6:0] DELAY_DEFAULT = 7'd64;
    localparam logic [5:0] VREF_DEFAULT = 6'd19;
    localparam logic [4:0] FD_DEFAULT = 5'd16;
    localparam logic [7:0] MIN_RUN = 8'd8;

    typedef enum logic [2:0] {T_IDLE, T_POINT, T_READ, T_UPDATE, T_NEXT, T_SKIP, T_CLOSE} state_t;
    typedef enum logic [2:0] {STEP_DELAY, STEP_VREF, STEP_CLIP, STEP_FD, STEP_CENTRE, STEP_VERIFY} step_t;

    state_t state;
    step_t step;
    logic [7:0] index;                // point within a sweep
    logic [6:0] outer;                // Vref code of the clipped-run step, fd code of the fd step
    logic [3:0] reads_left;

    logic [6:0] centre [NUM_DQ];
    logic [6:0] final_delay [NUM_DQ];
    logic [5:0] vref_chosen [NUM_DQ];
    logic [4:0] fd_chosen [NUM_DQ];
    logic [5:0] run_first [NUM_DQ];
    logic [5:0] run_last [NUM_DQ];
    logic [NUM_DQ-1:0] clipped;
    logic [7:0] best_width [NUM_DQ];  // over the outer loop
    logic [5:0] best_first [NUM_DQ];
    logic [5:0] best_last [NUM_DQ];

    // run trackers
    logic [6:0] current_start [NUM_DQ];
    logic [7:0] current_length [NUM_DQ];
    logic [6:0] run_start [NUM_DQ];
    logic [7:0] run_length [NUM_DQ];

    logic [5:0] run_end [NUM_DQ];

    always_comb
        for (int i = 0; i < NUM_DQ; i++) run_end[i] = 6'(run_start[i] + run_length[i] - 1'b1);

    // codes of the present point
    logic [7:0] last_index;
    logic [NUM_DQ-1:0] in_range, active;
    logic [6:0] point_delay [NUM_DQ];
    logic [5:0] point_vref [NUM_DQ];
    logic [4:0] point_fd [NUM_DQ];
    logic [6:0] position [NUM_DQ];

    always_comb begin
        case (step)
            STEP_DELAY, STEP_CENTRE: last_index = 8'd127;
            STEP_VREF: last_index = 8'd63;
            STEP_VERIFY: last_index = 8'd0;
            default: last_index = {window, 1'b0};
        endcase

        for (int i = 0; i < NUM_DQ; i++) begin
            logic signed [9:0] offset_code;
            offset_code = $signed({3'b000, centre[i]}) - $signed({3'b000, window}) + $signed({2'b00, index});
            active[i] = step == STEP_CLIP && clipped[i] && !outer[6]
                        && outer[5:0] >= run_first[i] && outer[5:0] <= run_last[i];
            in_range[i] = 1'b1;
            point_delay[i] = centre[i];
            point_vref[i] = vref_chosen[i];
            point_fd[i] = FD_DEFAULT;
            position[i] = index[6:0];
            case (step)
                STEP_DELAY: begin
                    point_delay[i] = index[6:0];
                    point_vref[i] = VREF_DEFAULT;
                end
                STEP_CENTRE: begin
                    point_delay[i] = index[6:0];
                    point_fd[i] = fd_chosen[i];
                end
                STEP_VREF: point_vref[i] = index[5:0];
                STEP_VERIFY: begin
                    point_delay[i] = final_delay[i];
                    point_fd[i] = fd_chosen[i];
                end
                default: begin
                    in_range[i] = offset_code >= 10'sd0 && offset_code <= 10'sd127;
                    point_delay[i] = in_range[i] ? offset_code[6:0] : centre[i];
                    position[i] = point_delay[i];
                    if (step == STEP_CLIP && active[i]) point_vref[i] = outer[5:0];
                    if (step == STEP_FD) point_fd[i] = outer[4:0];
                end
            endcase
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= T_IDLE;
            step <= STEP_DELAY;
            index <= '0;
            outer <= '0;
            reads_left <= '0;
            done <= 1'b0;
            fail <= '0;
            clipped <= '0;
            for (int i = 0; i < NUM_DQ; i++) begin
                centre[i] <= DELAY_DEFAULT;
                final_delay[i] <= DELAY_DEFAULT;
                vref_chosen[i] <= VREF_DEFAULT;
                fd_chosen[i] <= FD_DEFAULT;
                run_first[i] <= '0;
                run_last[i] <= '0;
                best_width[i] <= '0;
                best_first[i] <= '0;
                best_last[i] <= '0;
                current_start[i] <= '0;
                current_length[i] <= '0;
                run_start[i] <= '0;
                run_length[i] <= '0;
                latency[4*i +: 4] <= '0;
                delay_run[8*i +: 8] <= '0;
            end
        end else begin
            done <= 1'b0;
            if (abort && state != T_IDLE) begin
                state <= T_IDLE;
                fail <= '1;
            end else begin
                case (state)
                    T_IDLE:
                        if (start) begin
                            state <= T_POINT;
                            step <= STEP_DELAY;
                            index <= '0;
                            fail <= '0;
                            clipped <= '0;
                            for (int i = 0; i < NUM_DQ; i++) begin
                                current_length[i] <= '0;
                                run_length[i] <= '0;
                                run_first[i] <= '0;
                                run_last[i] <= '0;
                            end
                        end

                    T_POINT: begin
                        state <= T_READ;
                        reads_left <= reads_per_point == 4'd0 ? 4'd1 : reads_per_point;
                    end

                    T_READ:
                        if (read_done) begin
                            if (reads_left == 4'd1) state <= T_UPDATE;
                            reads_left <= reads_left - 1'b1;
                        end

                    T_UPDATE: begin
                        for (int i = 0; i < NUM_DQ; i++)
                            if (pass[i] && in_range[i] && !fail[i]) begin
                                if (current_length[i] == 8'd0) current_start[i] <= position[i];
                                current_length[i] <= current_length[i] + 1'b1;
                                if (current_length[i] + 1'b1 > run_length[i]) begin
                                    run_length[i] <= current_length[i] + 1'b1;
                                    run_start[i] <= current_length[i] == 8'd0 ? position[i] : current_start[i];
                                end
                            end else begin
                                current_length[i] <= '0;
                            end
                        if (index == last_index) begin
                            state <= T_NEXT;
                        end else begin
                            index <= index + 1'b1;
                            state <= T_POINT;
                        end
                    end

                    T_NEXT: begin
                        index <= '0;
                        for (int i = 0; i < NUM_DQ; i++) begin
                            current_length[i] <= '0;
                            run_length[i] <= '0;
                        end
                        state <= T_POINT;
                        case (step)
                            STEP_DELAY: begin
                                for (int i = 0; i < NUM_DQ; i++) begin
                                    centre[i] <= run_start[i] + 7'(run_length[i] >> 1);
                                    if (run_length[i] < MIN_RUN) fail[i] <= 1'b1;
                                end
                                step <= STEP_VREF;
                            end

                            STEP_VREF: begin
                                for (int i = 0; i < NUM_DQ; i++) begin
                                    best_width[i] <= '0;
                                    if (!fail[i]) begin
                                        run_first[i] <= run_start[i][5:0];
                                        run_last[i] <= run_end[i];
                                        vref_chosen[i] <= 6'(run_start[i] + (run_length[i] >> 1));
                                        if (run_length[i] < MIN_RUN) fail[i] <= 1'b1;
                                        clipped[i] <= run_length[i] >= MIN_RUN
                                                      && (run_start[i] == 7'd0 || run_end[i] == 6'd63);
                                    end
                                end
                                outer <= '0;
                                step <= STEP_CLIP;
                                state <= T_SKIP;
                            end

                            STEP_CLIP: begin
                                for (int i = 0; i < NUM_DQ; i++)
                                    if (active[i]) begin
                                        if (run_length[i] > best_width[i]) begin
                                            best_width[i] <= run_length[i];
                                            best_first[i] <= outer[5:0];
                                            best_last[i] <= outer[5:0];
                                        end else if (run_length[i] == best_width[i]) begin
                                            best_last[i] <= outer[5:0];
                                        end
                                    end
                                outer <= outer + 1'b1;
                                state <= T_SKIP;
                            end

                            STEP_FD: begin
                                for (int i = 0; i < NUM_DQ; i++)
                                    if (!fail[i]) begin
                                        if (run_length[i] > best_width[i]) begin
                                            best_width[i] <= run_length[i];
                                            best_first[i] <= outer[5:0];
                                            best_last[i] <= outer[5:0];
                                        end else if (run_length[i] == best_width[i]) begin
                                            best_last[i] <= outer[5:0];
                                        end
                                    end
                                if (outer == 7'd31) state <= T_CLOSE;
                                else outer <= outer + 1'b1;
                            end

                            STEP_CENTRE: begin
                                for (int i = 0; i < NUM_DQ; i++) begin
                                    final_delay[i] <= run_start[i] + 7'(run_length[i] >> 1);
                                    delay_run[8*i +: 8] <= run_length[i];
                                    if (run_length[i] < MIN_RUN) fail[i] <= 1'b1;
                                end
                                step <= STEP_VERIFY;
                            end

                            default: begin
                                for (int i = 0; i < NUM_DQ; i++) begin
                                    latency[4*i +: 4] <= checker_latency[4*i +: 4];
                                    if (!pass[i]) fail[i] <= 1'b1;
                                end
                                state <= T_IDLE;
                                done <= 1'b1;
                            end
                        endcase
                    end

                    // Vref codes that no clipped run holds are passed over, one a cycle.
                    T_SKIP:
                        if (outer[6]) state <= T_CLOSE;
                        else if (|active) state <= T_POINT;
                        else outer <= outer + 1'b1;

                    T_CLOSE: begin
                        index <= '0;
                        outer <= '0;
                        state <= T_POINT;
                        for (int i = 0; i < NUM_DQ; i++) best_width[i] <= '0;
                        if (step == STEP_CLIP) begin
                            for (int i = 0; i < NUM_DQ; i++)
                                if (clipped[i]) begin
                                    vref_chosen[i] <= 6'((7'(best_first[i]) + 7'(best_last[i])) >> 1);
                                    if (best_width[i] < MIN_RUN) fail[i] <= 1'b1;
                                end
                            step <= STEP_FD;
                        end else begin
                            for (int i = 0; i < NUM_DQ; i++) begin
                                fd_chosen[i] <= 5'((6'(best_first[i][4:0]) + 6'(best_last[i][4:0])) >> 1);
                                if (best_width[i] < MIN_RUN) fail[i] <= 1'b1;
                            end
                            step <= STEP_CENTRE;
                        end
                    end

                    default: state <= T_IDLE;
                endcase
            end
        end

    // registered outputs, defaults for a flagged DQ
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < NUM_DQ; i++) begin
                delay[7*i +: 7] <= DELAY_DEFAULT;
                vref[6*i +: 6] <= VREF_DEFAULT;
                fd[5*i +: 5] <= FD_DEFAULT;
            end
        end else begin
            for (int i = 0; i < NUM_DQ; i++)
                if (fail[i]) begin
                    delay[7*i +: 7] <= DELAY_DEFAULT;
                    vref[6*i +: 6] <= VREF_DEFAULT;
                    fd[5*i +: 5] <= FD_DEFAULT;
                end else if (state == T_IDLE) begin
                    delay[7*i +: 7] <= final_delay[i];
                    vref[6*i +: 6] <= vref_chosen[i];
                    fd[5*i +: 5] <= fd_chosen[i];
                end else begin
                    delay[7*i +: 7] <= point_delay[i];
                    vref[6*i +: 6] <= point_vref[i];
                    fd[5*i +: 5] <= point_fd[i];
                end
        end

    assign read_req = state == T_READ;
    assign point_clear = state == T_POINT;
    assign busy = state != T_IDLE;

    always_comb
        for (int i = 0; i < NUM_DQ; i++) begin
            vref_first[6*i +: 6] = run_first[i];
            vref_last[6*i +: 6] = run_last[i];
        end

endmodule
