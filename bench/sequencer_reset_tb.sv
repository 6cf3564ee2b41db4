`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int LATENCY = 2;
    localparam int SETTLE = 2;
    localparam int LAG = 5;
    localparam int WRITE_CYCLES = 2;
    localparam int RESTORE_CYCLES = 10;   // release to the end of the restore write, at most
    localparam int TIMEOUT = 10000;

    // DUT
    logic              clk = 1'b0;
    logic              rst_n;
    logic              start = 1'b0;
    logic              dout;
    logic              tester_req;
    logic              tester_ack;
    logic [1:0]        trim = 2'b00;
    logic              trim_valid = 1'b0;
    logic signed [7:0] dv_code;
    logic              test_mode;
    logic              cfg_wl;
    logic [1:0]        cfg_bl;
    logic [1:0]        cfg_blb;
    logic [1:0]        best;
    logic              done;
    logic              fail;

    always #2 clk = ~clk;

    sequencer #(.LATENCY(LATENCY), .WRITE_CYCLES(WRITE_CYCLES)) dut (
        .clk, .rst_n, .start, .dout, .tester_req, .tester_ack,
        .settle(8'(SETTLE)), .trim, .trim_valid, .dv_code, .test_mode,
        .cfg_wl, .cfg_bl, .cfg_blb, .best, .done, .fail
    );

    int failures = 0;
    int unknown_outputs = 0;
    int cycle = 0;

    task automatic miss(input string message);
        failures++;
        $display("MISS at %0d ns: %s", $time, message);
    endtask

    always @(posedge clk)
        cycle++;

    // TESTER
    // A lagging tester keeps answering a request from before a reset.
    logic req_history[LAG];
    int   code_history[LAG + SETTLE];

    initial
        for (int k = 0; k < LAG + SETTLE; k++)
            code_history[k] = -100;

    always @(posedge clk) begin
        for (int k = LAG - 1; k > 0; k--)
            req_history[k] <= req_history[k - 1];
        req_history[0] <= tester_req;
        for (int k = LAG + SETTLE - 1; k > 0; k--)
            code_history[k] <= code_history[k - 1];
        code_history[0] <= int'(dv_code);
    end

    assign tester_ack = req_history[LAG - 1];

    // CONFIGURATION CELLS
    // The cells wake in any state. A reset that ends a write can leave them half
    // written, which is modelled as the complement of the restore value so that
    // only the restore write can bring them back.
    logic [1:0] cells;
    logic       last_wl = 1'b0;   // word line at the last clock

    initial
        cells = 2'b11;

    always @*
        if (cfg_wl)
            cells = cfg_bl;

    always @(negedge rst_n)
        if (last_wl === 1'b1) begin
            cells = trim_valid ? ~trim : 2'b11;
            $display("reset during a write, cells left at %b", cells);
        end

    // READ PATH
    // SA1-SA2 trips nearest zero.
    int   trip_mv[4] = '{20, -3, 30, 40};
    logic pipe[LATENCY];

    always @(posedge clk) begin
        for (int k = LATENCY - 1; k > 0; k--)
            pipe[k] <= pipe[k - 1];
        pipe[0] <= code_history[LAG + SETTLE - 1] > trip_mv[cells];
    end

    assign dout = pipe[LATENCY - 1];

    // UNKNOWN OUTPUTS
    // Every output bit is checked at both clock edges from the first release on,
    // during later resets too.
    logic released = 1'b0;

    always @(posedge rst_n)
        released = 1'b1;

    always @(clk)
        if (released) begin
            logic [19:0] outputs;
            outputs = {tester_req, dv_code, test_mode, cfg_wl, cfg_bl, cfg_blb, best, done, fail};
            for (int k = 0; k < $bits(outputs); k++)
                if ($isunknown(outputs[k]))
                    unknown_outputs++;
        end

    // WORD LINE
    int wl_cycles = 0;

    always @(posedge clk) begin
        wl_cycles = (cfg_wl === 1'b1) ? wl_cycles + 1 : 0;
        if (wl_cycles > WRITE_CYCLES)
            miss($sformatf("cfg_wl high for %0d cycles", wl_cycles));
        if (!rst_n && cfg_wl !== 1'b0)
            miss("cfg_wl not low in reset");
    end

    always @(negedge rst_n) begin
        #0.1;
        if (cfg_wl !== 1'b0)
            miss("cfg_wl still high 0.1 ns after reset");
    end

    // RESTORE WRITE
    // The first write after every release must store the trim, or SA1+SA2.
    logic       restore_due = 1'b0;
    logic [1:0] restore_value;
    int         release_cycle;
    int         restores = 0;

    always @(posedge rst_n) begin
        restore_due = 1'b1;
        restore_value = trim_valid ? trim : 2'b00;
        release_cycle = cycle;
    end

    always @(posedge clk) begin
        #0.5;
        if (rst_n && !cfg_wl && last_wl && restore_due) begin
            restore_due = 1'b0;
            restores++;
            if (cells !== restore_value)
                miss($sformatf("restore wrote %b, expected %b", cells, restore_value));
        end
        if (rst_n && restore_due && cycle - release_cycle > RESTORE_CYCLES) begin
            restore_due = 1'b0;
            miss("no restore write after release");
        end
        last_wl = cfg_wl;
    end

    // STEPS
    task automatic pulse_reset(input real offset_ns);
        #(offset_ns);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #(offset_ns);
        rst_n = 1'b1;
    endtask

    task automatic check_restored(input string what);
        logic [1:0] value;
        value = trim_valid ? trim : 2'b00;
        repeat (RESTORE_CYCLES + 4) @(negedge clk);
        if (cells !== value || best !== value)
            miss($sformatf("%s: cells %b, best %b, expected %b", what, cells, best, value));
        if (done !== 1'b0 || fail !== 1'b0 || test_mode !== 1'b0)
            miss($sformatf("%s: done %b fail %b test_mode %b", what, done, fail, test_mode));
        $display("%s: cells %b best %b", what, cells, best);
    endtask

    task automatic begin_calibration();
        @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    // RUN
    initial begin
        // power-up, cells at 11, no stored pick
        #0.5 rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        check_restored("power-up");

        // restore of every stored pick
        trim_valid = 1'b1;
        for (int value = 0; value < 4; value++) begin
            trim = 2'(value);
            pulse_reset(0.7);
            check_restored($sformatf("trim %0d", value));
        end

        // reset in every sweep, without and with a stored pick
        for (int pass = 0; pass < 2; pass++) begin
            trim_valid = 1'(pass);
            trim = 2'b10;
            for (int sweep = 0; sweep < 4; sweep++) begin
                int waited;
                waited = 0;
                begin_calibration();
                while (!(cells == 2'(sweep) && !cfg_wl && dv_code == 8'sd10) && waited < TIMEOUT) begin
                    @(negedge clk);
                    waited++;
                end
                if (waited == TIMEOUT)
                    miss($sformatf("sweep %0d not reached", sweep));
                pulse_reset(1.3);
                check_restored($sformatf("reset in sweep %0d, trim_valid %0d", sweep, pass));
            end
        end

        // reset with the word line high, in the SA1 write and in the pick write
        for (int write = 0; write < 2; write++) begin
            int   waited;
            int   rises;
            logic wl_seen;
            waited = 0;
            rises = 0;
            wl_seen = 1'b0;
            trim_valid = 1'(write);
            trim = 2'b11;
            begin_calibration();
            while (rises < (write == 0 ? 3 : 5) && waited < TIMEOUT) begin
                @(negedge clk);
                waited++;
                if (cfg_wl && !wl_seen)
                    rises++;
                wl_seen = cfg_wl;
            end
            if (cfg_wl !== 1'b1)
                miss($sformatf("write %0d not reached", write));
            pulse_reset(0.9);
            check_restored($sformatf("reset in write %0d, trim_valid %0d", write, write));
        end

        // a full calibration after the resets
        trim_valid = 1'b0;
        begin_calibration();
        begin
            int waited;
            waited = 0;
            while (!done && waited < TIMEOUT) begin
                @(negedge clk);
                waited++;
            end
        end
        if (done !== 1'b1 || fail !== 1'b0 || best !== 2'd1 || cells !== 2'd1)
            miss($sformatf("calibration after resets: done %b fail %b best %b cells %b", done, fail, best, cells));
        $display("calibration after resets: done %b fail %b best %b cells %b", done, fail, best, cells);

        $display("restores = %0d", restores);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
