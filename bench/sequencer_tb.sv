`timescale 1ns / 1ps

module sequencer_tb;

    localparam int LATENCY = 2;
    localparam int SETTLE = 2;
    localparam int SLOW_LAG = 25;
    localparam int DEPTH = 64;               // tester history, cycles
    localparam int PARKED_MV = -100;         // tester differential before a start
    localparam int CODES = 129;
    localparam int TIMEOUT = 40000;          // cycles for one calibration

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

    sequencer #(.LATENCY(LATENCY)) dut (
        .clk, .rst_n, .start, .dout, .tester_req, .tester_ack,
        .settle(8'(SETTLE)), .trim, .trim_valid, .dv_code, .test_mode,
        .cfg_wl, .cfg_bl, .cfg_blb, .best, .done, .fail
    );

    int failures = 0;
    int lag = SLOW_LAG;

    task automatic miss(input string message);
        failures++;
        $display("MISS at %0d ns: %s", $time, message);
    endtask

    // TESTER
    // The acknowledge follows the request by lag cycles, and the sense lines
    // reach the code SETTLE cycles after the acknowledge.
    logic req_history[DEPTH];
    int   code_history[DEPTH];
    int   applied_mv;

    always @(posedge clk)
        for (int k = DEPTH - 1; k >= 0; k--) begin
            req_history[k] <= (k == 0) ? tester_req : req_history[k - 1];
            code_history[k] <= (k == 0) ? int'(dv_code) : code_history[k - 1];
        end

    assign tester_ack = (lag == 0) ? tester_req : req_history[lag - 1];
    assign applied_mv = (lag + SETTLE == 0) ? int'(dv_code) : code_history[lag + SETTLE - 1];

    initial
        for (int k = 0; k < DEPTH; k++)
            req_history[k] = 1'b0;

    task automatic park_tester();
        for (int k = 0; k < DEPTH; k++)
            code_history[k] = PARKED_MV;
    endtask

    // CONFIGURATION CELLS
    logic [1:0] cells = 2'b01;

    always @*
        if (cfg_wl)
            cells = cfg_bl;

    // READ PATH
    // dout is random near a chattering trip and whenever test_mode is low.
    int   trip_uv[4];
    int   chatter_index = 4;
    int   chatter_uv = 0;
    int   seed = 7;
    logic pipe[LATENCY];
    logic compared;

    always @(posedge clk) begin
        int distance_uv;
        distance_uv = applied_mv * 1000 - trip_uv[cells];
        if (!test_mode)
            compared = $random(seed) < 0;
        else if (cells == chatter_index && distance_uv < chatter_uv && distance_uv > -chatter_uv)
            compared = $random(seed) < 0;
        else
            compared = distance_uv > 0;
        for (int k = LATENCY - 1; k > 0; k--)
            pipe[k] <= pipe[k - 1];
        pipe[0] <= compared;
    end

    assign dout = pipe[LATENCY - 1];

    // PROTOCOL CHECKS
    logic              last_req;
    logic              last_ack;
    logic signed [7:0] last_code;
    logic              last_wl = 1'b0;
    logic [1:0]        last_bl;
    logic              last_test_mode;
    logic              in_sweep = 1'b0;
    logic              written = 1'b0;   // a write ended, no request since
    int                toggles = 0;
    int                acks = 0;
    int                sweep_toggles = 0;
    int                writes = 0;
    logic [1:0]        written_cells[$];
    logic signed [7:0] expected_code;

    always @(posedge clk) begin
        #0.5;
        if (rst_n) begin
            if (cfg_wl && cfg_blb !== ~cfg_bl)
                miss($sformatf("cfg_blb %b with cfg_bl %b during a write", cfg_blb, cfg_bl));
            if (cfg_bl !== last_bl && (cfg_wl || last_wl))
                miss("write data changed with the word line high or just fallen");

            if (cfg_wl && !last_wl) begin
                if (in_sweep && sweep_toggles != CODES)
                    miss($sformatf("sweep ended after %0d codes", sweep_toggles));
                in_sweep = 1'b0;
            end
            if (!cfg_wl && last_wl) begin
                writes++;
                written_cells.push_back(cells);
                written = 1'b1;
            end

            // A lag of an even number of requests leaves the levels equal, so
            // the acknowledges are counted rather than compared.
            if (tester_req !== last_req) begin
                if (acks != toggles)
                    miss("request toggled before the previous one was acknowledged");
                if (written) begin
                    written = 1'b0;
                    in_sweep = 1'b1;
                    sweep_toggles = 0;
                    expected_code = -8'sd64;
                    if (!test_mode)
                        miss("sweep started with test_mode low");
                end
                if (dv_code !== expected_code)
                    miss($sformatf("code %0d where %0d was due", dv_code, expected_code));
                expected_code = dv_code + 8'sd1;
                toggles++;
                sweep_toggles++;
            end else if (dv_code !== last_code)
                miss("code changed without a request");

            if (in_sweep && test_mode !== last_test_mode)
                miss("test_mode changed during a sweep");
            if (tester_ack !== last_ack)
                acks++;
        end
        last_req = tester_req;
        last_ack = tester_ack;
        last_code = dv_code;
        last_wl = cfg_wl;
        last_bl = cfg_bl;
        last_test_mode = test_mode;
    end

    // CASES
    localparam int MAX_CASES = 64;

    int    case_count = 0;
    string case_name[MAX_CASES];
    int    case_trip_uv[MAX_CASES][4];
    int    case_code[MAX_CASES];
    int    case_failed[MAX_CASES];
    int    case_chatter_index[MAX_CASES];
    int    case_chatter_uv[MAX_CASES];

    task automatic read_cases(input string path);
        int    file;
        string line;
        string name;
        int    fields[8];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if (case_count == MAX_CASES)
                $fatal(1, "more than %0d cases", MAX_CASES);
            if ($sscanf(line, "%s %d %d %d %d %d %d %d %d", name, fields[0], fields[1],
                        fields[2], fields[3], fields[4], fields[5], fields[6], fields[7]) != 9)
                $fatal(1, "unreadable case line: %s", line);
            case_name[case_count] = name;
            for (int k = 0; k < 4; k++)
                case_trip_uv[case_count][k] = fields[k];
            case_code[case_count] = fields[4];
            case_failed[case_count] = fields[5];
            case_chatter_index[case_count] = fields[6];
            case_chatter_uv[case_count] = fields[7];
            case_count++;
        end
        $fclose(file);
        if (case_count == 0)
            $fatal(1, "no cases in %s", path);
    endtask

    task automatic calibrate(input int index, output int cycles);
        string      name;
        logic [1:0] expected;
        logic [1:0] order[5];
        int         first_toggle;
        name = case_name[index];
        for (int k = 0; k < 4; k++)
            trip_uv[k] = case_trip_uv[index][k];
        chatter_index = case_chatter_index[index];
        chatter_uv = case_chatter_uv[index];
        expected = 2'(case_code[index]);
        written_cells.delete();
        first_toggle = toggles;

        @(negedge clk);
        park_tester();
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;

        cycles = 3;
        while (!done && cycles < TIMEOUT) begin
            @(negedge clk);
            cycles++;
        end
        if (!done) begin
            miss($sformatf("%s: no done after %0d cycles", name, cycles));
            rst_n = 1'b0;
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
            repeat (DEPTH) @(negedge clk);
            acks = toggles;
            return;
        end

        order = '{2'd0, 2'd1, 2'd2, 2'd3, expected};
        if (written_cells.size() != 5)
            miss($sformatf("%s: %0d writes", name, written_cells.size()));
        else
            for (int k = 0; k < 5; k++)
                if (written_cells[k] !== order[k])
                    miss($sformatf("%s: write %0d left cells %b, expected %b", name, k,
                                   written_cells[k], order[k]));
        if (toggles - first_toggle != 4 * CODES)
            miss($sformatf("%s: %0d requests", name, toggles - first_toggle));
        if (fail !== 1'(case_failed[index]))
            miss($sformatf("%s: fail %b", name, fail));
        if (best !== expected || cells !== expected)
            miss($sformatf("%s: best %0d, cells %0d, expected %0d", name, best, cells, expected));
        $display("case %s lag %0d: best %0d fail %b, expected %0d fail %0d, %0d cycles",
                 name, lag, best, fail, case_code[index], case_failed[index], cycles);
        repeat (5) @(negedge clk);
    endtask

    // RUN
    initial begin
        string path;
        int    cycles;
        int    slow_cycles;
        int    immediate_cycles;

        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/sequencer_cases.txt";
        read_cases(path);

        park_tester();
        #0.5 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        if (cells !== 2'b00 || best !== 2'b00)
            miss("no SA1+SA2 write after reset");

        lag = SLOW_LAG;
        for (int i = 0; i < case_count; i++) begin
            calibrate(i, cycles);
            if (i == 0)
                slow_cycles = cycles;
        end

        repeat (DEPTH) @(negedge clk);
        if (acks != toggles)
            miss($sformatf("%0d requests unacknowledged at the end", toggles - acks));
        acks = toggles;
        lag = 0;
        for (int i = 0; i < case_count; i++) begin
            calibrate(i, cycles);
            if (i == 0)
                immediate_cycles = cycles;
        end

        $display("cases = %0d", case_count);
        $display("cycles_immediate = %0d", immediate_cycles);
        $display("cycles_lag_25 = %0d", slow_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
