// Test-mode sequencer that picks the sense amplifier configuration with the smallest trip.
module sequencer #(
    parameter int unsigned LATENCY = 2,      // read path, cycles from a settled code to dout
    parameter int unsigned WRITE_CYCLES = 2  // configuration word line pulse
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              dout,
    output logic              tester_req,
    input  logic              tester_ack,
    input  logic [7:0]        settle,
    input  logic [1:0]        trim,
    input  logic              trim_valid,
    output logic signed [7:0] dv_code,
    output logic              test_mode,
    output logic              cfg_wl,
    output logic [1:0]        cfg_bl,
    output logic [1:0]        cfg_blb,
    output logic [1:0]        best,
    output logic              done,
    output logic              fail
);

    localparam logic signed [7:0] FIRST_CODE = -8'sd64;
    localparam logic signed [7:0] LAST_CODE = 8'sd64;
    localparam logic [7:0] CODES = 8'd129;
    localparam int unsigned PULSE_BITS = $clog2(WRITE_CYCLES + 1);

    typedef enum logic [3:0] {
        LOAD,      // write data set, word line low
        RAISE,
        PULSE,
        IDLE,
        STEP,      // first code of a sweep
        WAIT,      // acknowledge, settle and latency, then sample
        DRAIN,     // last sample into the count
        DISTANCE,
        MAGNITUDE,
        SCORE
    } state_t;

    typedef enum logic [1:0] {
        RESTORE,
        SWEEP,
        PICK
    } phase_t;

    // RESET RELEASE
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // TESTER INPUTS
    logic [1:0] ack_sync;
    logic [1:0] start_sync;
    logic       acked;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            ack_sync <= 2'b00;
            start_sync <= 2'b00;
        end else begin
            ack_sync <= {ack_sync[0], tester_ack};
            start_sync <= {start_sync[0], start};
        end

    assign acked = (ack_sync[1] == tester_req);

    // SCORE OF A SWEEP
    // trip = 2z - 129 half millivolts, in range for z from 1 to 128. Its magnitude is
    // 2m + 1, with m = z - 65 above mid-sweep and 64 - z below, so m ranks the sweeps.
    // The two steps are registered because the slow corner cannot make both and the
    // comparison in one 4 ns cycle.
    logic [7:0]        zeros;
    logic signed [8:0] distance;   // z - 65
    logic [6:0]        magnitude;  // m
    logic              in_range;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            distance <= '0;
            magnitude <= '0;
            in_range <= 1'b0;
        end else begin
            distance <= $signed({1'b0, zeros}) - 9'sd65;
            magnitude <= distance[8] ? 7'(~distance) : 7'(distance);
            in_range <= (zeros != 8'd0) && (zeros < CODES);
        end

    // SETTLING COUNT
    // settle is static, so its sum with the latency is registered outside the loop, and
    // the count runs in two halves with its end registered, because synthesis takes a
    // zero test from the borrow chain and the slow corner's 4 ns cycle cannot hold both.
    logic [9:0] wait_load;   // cycles from the acknowledge to the sample
    logic [4:0] wait_low;
    logic [4:0] wait_high;
    logic       wait_over;   // count at zero

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            wait_load <= '0;
        else
            wait_load <= 10'(settle) + 10'(LATENCY - 1);

    // CONTROL
    state_t     state;
    phase_t     phase;
    logic [1:0] config_index;   // configuration under sweep
    logic [PULSE_BITS-1:0] pulse_count;  // narrow, because synthesis takes its zero test from the borrow chain
    logic       start_armed;
    logic       sample_zero;
    logic       sample_valid;
    logic       found;
    logic [1:0] pick;
    logic [6:0] pick_magnitude;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            state <= LOAD;
            phase <= RESTORE;
            config_index <= 2'd0;
            wait_low <= '0;
            wait_high <= '0;
            wait_over <= 1'b0;
            pulse_count <= '0;
            start_armed <= 1'b1;
            sample_zero <= 1'b0;
            sample_valid <= 1'b0;
            zeros <= '0;
            found <= 1'b0;
            pick <= 2'd0;
            pick_magnitude <= '0;
            tester_req <= 1'b0;
            dv_code <= '0;
            test_mode <= 1'b0;
            cfg_wl <= 1'b0;
            cfg_bl <= 2'b00;
            best <= 2'b00;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            if (!start_sync[1])
                start_armed <= 1'b1;

            // the sampled bit reaches the count one cycle later, so a slow
            // decision on dout can upset one flop, never the adder
            sample_valid <= 1'b0;
            if (sample_valid)
                zeros <= zeros + 8'(sample_zero);

            case (state)
                // CONFIGURATION WRITE
                LOAD: begin
                    case (phase)
                        RESTORE: cfg_bl <= trim_valid ? trim : 2'b00;
                        SWEEP:   cfg_bl <= config_index;
                        default: cfg_bl <= found ? pick : 2'b00;
                    endcase
                    state <= RAISE;
                end

                RAISE: begin
                    cfg_wl <= 1'b1;
                    pulse_count <= PULSE_BITS'(WRITE_CYCLES - 1);
                    state <= PULSE;
                end

                // the write data holds for at least one cycle after the word line falls
                PULSE: begin
                    if (pulse_count != '0)
                        pulse_count <= pulse_count - 1'b1;
                    else begin
                        cfg_wl <= 1'b0;
                        case (phase)
                            SWEEP: state <= STEP;
                            PICK: begin
                                best <= cfg_bl;
                                done <= 1'b1;
                                fail <= !found;
                                test_mode <= 1'b0;
                                state <= IDLE;
                            end
                            default: begin
                                best <= cfg_bl;
                                state <= IDLE;
                            end
                        endcase
                    end
                end

                IDLE:
                    if (start_sync[1] && start_armed) begin
                        start_armed <= 1'b0;
                        done <= 1'b0;
                        fail <= 1'b0;
                        found <= 1'b0;
                        config_index <= 2'd0;
                        test_mode <= 1'b1;
                        phase <= SWEEP;
                        state <= LOAD;
                    end

                // SWEEP
                // A toggle is sent only while the acknowledge matches the request, so
                // a tester still answering an earlier request, for example one from
                // before a reset, cannot acknowledge the new code.
                STEP:
                    if (acked) begin
                        zeros <= '0;
                        dv_code <= FIRST_CODE;
                        tester_req <= !tester_req;
                        {wait_high, wait_low} <= wait_load;
                        wait_over <= 1'b0;
                        state <= WAIT;
                    end

                WAIT:
                    if (acked) begin
                        if (!wait_over) begin
                            wait_over <= (wait_high == '0) && (wait_low == 5'd1);
                            if (wait_low != '0)
                                wait_low <= wait_low - 5'd1;
                            else begin
                                wait_low <= '1;
                                wait_high <= wait_high - 5'd1;
                            end
                        end else begin
                            sample_zero <= !dout;
                            sample_valid <= 1'b1;
                            if (dv_code == LAST_CODE)
                                state <= DRAIN;
                            else begin
                                dv_code <= dv_code + 8'sd1;
                                tester_req <= !tester_req;
                                {wait_high, wait_low} <= wait_load;
                                wait_over <= 1'b0;
                            end
                        end
                    end

                DRAIN:
                    state <= DISTANCE;

                DISTANCE:
                    state <= MAGNITUDE;

                MAGNITUDE:
                    state <= SCORE;

                // ties keep the earlier configuration
                SCORE: begin
                    if (in_range && (!found || magnitude < pick_magnitude)) begin
                        found <= 1'b1;
                        pick <= config_index;
                        pick_magnitude <= magnitude;
                    end
                    if (config_index == 2'd3)
                        phase <= PICK;
                    else
                        config_index <= config_index + 2'd1;
                    state <= LOAD;
                end

                default:
                    state <= LOAD;
            endcase
        end

    assign cfg_blb = ~cfg_bl;

endmodule
