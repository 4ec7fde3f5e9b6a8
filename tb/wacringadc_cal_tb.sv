// Self-checking bench for wacringadc_cal around a table of f(code)
`timescale 1ns / 1ps

module wacringadc_cal_tb;

    localparam real TARGET_HZ = 250.0e6;
    localparam real LIMIT_HZ = 400.0e6;
    localparam real RESIDUAL_LIMIT = 0.02;
    localparam int DONE_LIMIT = 1000;
    localparam int WINDOW = 100;
    localparam int SETTLE_CYCLES = 13;
    localparam int CHECK_LIMIT = 200;
    // The model VCO takes a new code this long after trim moves.
    localparam real SETTLE_NS = 40.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ckv = 1'b0;
    logic       start = 1'b0;
    logic       check = 1'b0;
    logic [4:0] trim;
    logic       hold_input, done, recal;

    wacringadc_cal dut (.*);

    always #5 clk = ~clk;

    // Curve table
    real    table_hz [0:31];
    bit     present  [0:31];
    real    drift_scale = 1.0;
    integer seed = 1;
    bit     drift_tests = 1'b1;
    string  table_file;

    task automatic load_table();
        integer handle, code, status;
        real    value;
        for (int i = 0; i < 32; i++) begin
            table_hz[i] = 0.0;
            present[i] = 1'b0;
        end
        if (!$value$plusargs("table=%s", table_file)) begin
            $display("# no +table= given");
            $finish;
        end
        handle = $fopen(table_file, "r");
        if (handle == 0) begin
            $display("# cannot open %0s", table_file);
            $finish;
        end
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%d %f\n", code, value);
            if (status != 2 || code < 0 || code > 31 || value <= 0.0) begin
                $display("# unreadable line in %0s", table_file);
                $finish;
            end
            table_hz[code] = value;
            present[code] = 1'b1;
        end
        $fclose(handle);
    endtask

    // Behavioural VCO
    logic [4:0] vco_code = 5'd16;

    always @(trim) vco_code <= #(SETTLE_NS) trim;

    function automatic real vco_hz();
        if ($isunknown(vco_code) || !present[vco_code])
            return TARGET_HZ * drift_scale;
        return table_hz[vco_code] * drift_scale;
    endfunction

    initial begin : vco
        real next_edge;
        integer draw;
        #0;
        draw = $random(seed);
        next_edge = (draw & 32'hFFFF) / 65536.0 * 1.0e9 / vco_hz();
        forever begin
            #(next_edge - $realtime);
            ckv = ~ckv;
            next_edge = next_edge + 0.5e9 / vco_hz();
        end
    end

    // Failure bookkeeping
    integer failures = 0;
    integer unknown_outputs = 0;
    bit     watching = 1'b0;
    bit     unknown_seen [0:3];
    bit     absent_seen = 1'b0;
    bit     fast_seen = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("# FAIL at %0t ns: %0s", $time, what);
    endtask

    // Unknown outputs
    task automatic check_known();
        logic [3:0] unknown;
        string names [0:3] = '{"trim", "hold_input", "done", "recal"};
        unknown = {$isunknown(recal), $isunknown(done), $isunknown(hold_input), $isunknown(trim)};
        for (int i = 0; i < 4; i++)
            if (unknown[i] && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                unknown_outputs++;
                $display("# unknown %0s at %0t ns", names[i], $time);
            end
    endtask

    always @(posedge clk) if (watching) check_known();
    always @(negedge clk) if (watching) check_known();

    // Trial codes
    always @(negedge clk)
        if (watching && rst_n && !$isunknown(trim)) begin
            if (!present[trim] && !absent_seen) begin
                absent_seen = 1'b1;
                fail($sformatf("trim went to code %0d, which the table does not hold", trim));
            end
            if (present[trim] && table_hz[trim] * drift_scale > LIMIT_HZ && !fast_seen) begin
                fast_seen = 1'b1;
                fail($sformatf("code %0d runs at %.4g Hz, above 400 MHz", trim,
                               table_hz[trim] * drift_scale));
            end
        end

    // Calibration runs
    integer     chosen = -1;
    integer     last_trial = -1;
    integer     cycles = 0;

    task automatic calibrate(input string label);
        integer previous, steady;
        bit     held;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while ((hold_input !== 1'b1 || done !== 1'b0) && cycles < 5) begin
            @(negedge clk);
            cycles++;
        end
        if (hold_input !== 1'b1 || done !== 1'b0) begin
            fail($sformatf("%0s: start did not begin a calibration", label));
            chosen = -1;
            return;
        end

        held = 1'b1;
        previous = trim;
        last_trial = -1;
        steady = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            if (hold_input !== 1'b1) held = 1'b0;
            if (trim !== previous) begin
                last_trial = previous;
                previous = trim;
                steady = 0;
            end
            @(negedge clk);
            cycles++;
            steady++;
        end

        if (done !== 1'b1) begin
            fail($sformatf("%0s: done not raised within %0d cycles", label, DONE_LIMIT));
            chosen = -1;
            return;
        end
        if (trim !== previous) begin
            last_trial = previous;
            steady = 0;
        end
        if (!held) fail($sformatf("%0s: hold_input fell during the search", label));
        if (hold_input !== 1'b0) fail($sformatf("%0s: hold_input still high at done", label));
        if (steady < SETTLE_CYCLES)
            fail($sformatf("%0s: trim moved %0d cycles before done", label, steady));
        chosen = trim;
        $display("# %0s: code %0d chosen after %0d cycles, trim steady for %0d", label, chosen,
                 cycles, steady);
    endtask

    // A start held high must calibrate exactly once.
    task automatic calibrate_held(input integer length, input string label);
        integer calibrations, checks_seen;
        logic   done_before, hold_before;
        calibrations = 0;
        checks_seen = 0;
        done_before = done;
        hold_before = hold_input;
        start = 1'b1;
        repeat (length) begin
            @(negedge clk);
            if (done === 1'b1 && done_before !== 1'b1) calibrations++;
            if (hold_input === 1'b1 && hold_before !== 1'b1) checks_seen++;
            done_before = done;
            hold_before = hold_input;
        end
        start = 1'b0;
        repeat (5) @(negedge clk);
        if (calibrations != 1 || checks_seen != 1 || done !== 1'b1)
            fail($sformatf("%0s: start held for %0d cycles gave %0d calibrations, hold_input rose %0d times",
                           label, length, calibrations, checks_seen));
        chosen = trim;
        last_trial = -1;
    endtask

    function automatic integer best_code();
        integer best = -1;
        for (int i = 0; i < 32; i++)
            if (present[i] && (best < 0 ||
                    (table_hz[i] - TARGET_HZ) ** 2 < (table_hz[best] - TARGET_HZ) ** 2))
                best = i;
        return best;
    endfunction

    task automatic judge_code(input string label);
        integer best;
        real    residual;
        if (chosen < 0) return;
        best = best_code();
        residual = (table_hz[chosen] - TARGET_HZ) / TARGET_HZ;
        $display("# %0s: best code %0d, residual %.3f%%", label, best, 100.0 * residual);
        if (chosen != best)
            fail($sformatf("%0s: chose %0d, best is %0d", label, chosen, best));
        if (residual > RESIDUAL_LIMIT || residual < -RESIDUAL_LIMIT)
            fail($sformatf("%0s: residual %.3f%% beyond 2%%", label, 100.0 * residual));
    endtask

    // Checks after done
    // The other code of the last measured pair is the trial before the last
    // move of trim.
    function automatic real step_hz();
        integer other;
        other = (last_trial >= 0 && last_trial != chosen) ? last_trial : chosen - 1;
        return (table_hz[chosen] > table_hz[other]) ? table_hz[chosen] - table_hz[other]
                                                    : table_hz[other] - table_hz[chosen];
    endfunction

    // We set the drift by the error it leaves at the held code, in steps from
    // 250 MHz, and scale the whole curve by it. A drift of s steps therefore
    // moves the held code to 250 MHz + s steps whatever its own residual.
    task automatic set_drift(input real steps);
        drift_scale = (TARGET_HZ + steps * step_hz()) / table_hz[chosen];
    endtask

    task automatic pulse_check(input real steps, input bit expect_recal, input string label);
        integer waited;
        bit     moved, dropped;
        logic   recal_before;
        set_drift(steps);
        recal_before = recal;
        check = 1'b1;
        @(negedge clk);
        check = 1'b0;
        waited = 1;
        while (hold_input !== 1'b1 && waited < 5) begin
            @(negedge clk);
            waited++;
        end
        if (hold_input !== 1'b1) begin
            fail($sformatf("%0s: check did not raise hold_input", label));
            drift_scale = 1.0;
            return;
        end

        moved = 1'b0;
        dropped = 1'b0;
        while (hold_input === 1'b1 && waited < CHECK_LIMIT) begin
            if (trim !== chosen[4:0]) moved = 1'b1;
            if (done !== 1'b1) dropped = 1'b1;
            @(negedge clk);
            waited++;
        end
        if (hold_input !== 1'b0)
            fail($sformatf("%0s: hold_input still high %0d cycles after check", label, waited));
        if (moved) fail($sformatf("%0s: trim moved during a check", label));
        if (dropped || done !== 1'b1) fail($sformatf("%0s: done fell during a check", label));
        if (expect_recal && recal !== 1'b1)
            fail($sformatf("%0s: no recal from a check at a %.1f step drift", label, steps));
        if (!expect_recal && recal !== recal_before)
            fail($sformatf("%0s: recal from a check at a %.1f step drift", label, steps));
        if (expect_recal && recal === 1'b1)
            $display("# %0s: recal after a check at a %.1f step drift, %0d cycles", label, steps,
                     waited);

        // nothing happens between checks
        repeat (300) begin
            @(negedge clk);
            if (hold_input !== 1'b0 || trim !== chosen[4:0] || done !== 1'b1) begin
                fail($sformatf("%0s: the logic moved with no start or check", label));
                break;
            end
        end
        drift_scale = 1.0;
    endtask

    // A check held high must check exactly once.
    task automatic check_held(input integer length, input string label);
        integer checks_seen;
        logic   hold_before;
        checks_seen = 0;
        hold_before = hold_input;
        check = 1'b1;
        repeat (length) begin
            @(negedge clk);
            if (hold_input === 1'b1 && hold_before !== 1'b1) checks_seen++;
            hold_before = hold_input;
        end
        check = 1'b0;
        repeat (5) @(negedge clk);
        if (checks_seen != 1 || hold_input !== 1'b0)
            fail($sformatf("%0s: check held for %0d cycles raised hold_input %0d times", label,
                           length, checks_seen));
    endtask

    // Sequence
    string label = "bench";

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("label=%s", label));
        if ($test$plusargs("no_drift")) drift_tests = 1'b0;
        load_table();
        for (int i = 0; i < 4; i++) unknown_seen[i] = 1'b0;

        // reset from power-up
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        fork
            begin
                repeat (5) @(posedge clk);
                watching = 1'b1;
            end
        join_none
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        if (done !== 1'b0 || hold_input !== 1'b0 || recal !== 1'b0)
            fail("outputs not idle after reset");

        // a check before any calibration is ignored
        check = 1'b1;
        @(negedge clk);
        check = 1'b0;
        repeat (20) @(negedge clk);
        if (done !== 1'b0 || hold_input !== 1'b0 || recal !== 1'b0 || trim !== 5'd16)
            fail("a check before calibration moved the outputs");

        // first calibration
        calibrate(label);
        judge_code(label);

        if (drift_tests && chosen >= 0) begin
            $display("# %0s: step to the neighbour %.4g Hz", label, step_hz());
            pulse_check(0.0, 1'b0, label);
            pulse_check(0.3, 1'b0, label);
            pulse_check(-0.3, 1'b0, label);
            check_held(500, label);
            if (recal !== 1'b0) fail($sformatf("%0s: recal from a held check", label));
            pulse_check(0.7, 1'b1, label);
            if (recal === 1'b1) begin
                pulse_check(0.0, 1'b0, label);
                if (recal !== 1'b1) fail($sformatf("%0s: recal cleared by a check", label));
            end

            calibrate({label, " again"});
            if (recal !== 1'b0) fail("recal not cleared by start");
            judge_code({label, " again"});
            if (chosen >= 0) pulse_check(-0.7, 1'b1, label);

            calibrate_held(2000, {label, " held start"});
            if (recal !== 1'b0) fail("recal not cleared by a held start");
            if (trim !== 5'(best_code()))
                fail($sformatf("%0s held start: chose %0d, best is %0d", label, trim, best_code()));
            repeat (20) @(negedge clk);
        end

        // reset in the middle of a search
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (300) @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        if (done !== 1'b0 || hold_input !== 1'b0 || recal !== 1'b0 || trim !== 5'd16)
            fail("outputs not idle after a reset during the search");
        calibrate({label, " after reset"});
        judge_code({label, " after reset"});

        $display("SUMMARY failures=%0d unknown_outputs=%0d", failures, unknown_outputs);
        $finish;
    end

    // Bench watchdog, by clock count
    initial begin
        repeat (30000) @(posedge clk);
        $display("# watchdog: the sequence did not finish");
        $finish;
    end

endmodule
