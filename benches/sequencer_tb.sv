`timescale 1ns / 1ps

module sequencer_tb;

    // 0.05 ns is stable with the model's 100 pF load. Compare a larger step with a smaller one before using it.
    parameter real MODEL_STEP_NS = 0.05;

    localparam real CLOCK_NS = 100.0;
    localparam logic [7:0] KEY = 8'hA5;
    localparam int SETTLE_CLOCKS = 32;
    localparam int SETTLE_TIMEOUT = 512;
    localparam int STEP_CLOCKS = 96;
    localparam int CHECK_CLOCKS = 32;
    localparam int RESET_CLOCKS = 20;
    localparam int HOLD_CLOCKS = 12;
    localparam int TEST_LIMIT = 1200;

    // outputs as sampled, {test, bleed, en1, en4, en15, check, test_done}
    localparam logic [6:0] SETTLE = 7'b1100000;
    localparam logic [6:0] SINKS_1 = 7'b1110000;
    localparam logic [6:0] SINKS_5 = 7'b1111000;
    localparam logic [6:0] SINKS_20 = 7'b1111100;
    localparam logic [6:0] CHECK = 7'b1100010;
    localparam logic [6:0] RESULT = 7'b0000001;
    localparam logic [6:0] ANY_SINK = 7'b0011100;

    // disturbances
    localparam real VIN = 1.2;
    localparam real VIN_DROOP = 0.7;
    localparam real PUSH_AMPS = 50e-3;
    localparam real PUSH_LIMIT_V = 1.1;
    localparam real PUSH_KNEE_V = 0.05;
    localparam real EDGE_NS = 10.0;
    localparam real PULSE_NS = 1000.0;
    localparam real PROBE_NS = 300.0;
    localparam int PULSE_COUNT = 40;
    localparam int LATE_SETTLE_CLOCKS = 100;

    // The synchroniser delays uv and ov by two clocks, so a flag that first reaches it between
    // the clocks of counts 92 and 93 is seen by the sequencer at count 95 and at no earlier count.
    localparam int LATE_COUNT = STEP_CLOCKS - 4;

    // The first sample of the check phase, at count 8, reads the flags taken at the clock of count 7,
    // and the last reads those taken at the clock of count 30.
    localparam int CHECK_SAMPLE_FIRST = 8;
    localparam int CHECK_EARLY_COUNT = CHECK_SAMPLE_FIRST - 1;
    localparam int CHECK_LATE_COUNT = CHECK_CLOCKS - 2;

    typedef enum {
        QUIET,
        PUSH_IN_STEP,
        PUSH_THROUGH_SETTLE,
        PUSH_IN_SETTLE,
        PUSH_LATE,
        DROOP_IN_STEP,
        UV_SLOW_IN_CHECK,
        OV_DROP_LATE_IN_CHECK
    } disturbance_t;

    logic clk = 1'b0;
    logic test_key = 1'b0;
    logic reset_drive = 1'b0;
    tri rst_n;
    logic uv, ov;
    logic test, bleed, en1, en4, en15, check;
    logic test_done, test_pass;
    logic [2:0] fail_step;

    real vin = VIN;
    real iload = 0.0;
    real vout, vgate, ivin;
    real push_amps = 0.0;

    // a dead comparator output, between the model and the sequencer
    logic uv_held_low = 1'b0;
    logic ov_held_low = 1'b0;

    // on-chip pull-down of the rst_n pad
    pulldown (rst_n);
    assign rst_n = reset_drive;

    always #(CLOCK_NS / 2) clk = ~clk;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_key (test_key),
        .uv       (uv & ~uv_held_low),
        .ov       (ov & ~ov_held_low),
        .test     (test),
        .bleed    (bleed),
        .en1      (en1),
        .en4      (en4),
        .en15     (en15),
        .check    (check),
        .test_done(test_done),
        .test_pass(test_pass),
        .fail_step(fail_step)
    );

    regulator_model #(
        .DT_NS(MODEL_STEP_NS)
    ) regulator (
        .vin  (vin),
        .iload(iload),
        .bleed(bleed),
        .en1  (en1),
        .en4  (en4),
        .en15 (en15),
        .check(check),
        .vout (vout),
        .vgate(vgate),
        .ivin (ivin),
        .uv   (uv),
        .ov   (ov)
    );

    // check bookkeeping
    int failures = 0;
    int checks = 0;
    int case_failures = 0;
    int case_checks = 0;
    string case_name = "";
    string selection = "all";

    task automatic fail(string what, string expected, string got);
        failures++;
        case_failures++;
        $display("%s: %s expected %s, got %s", case_name, what, expected, got);
    endtask

    task automatic check_number(string what, int expected, logic [31:0] got);
        checks++;
        case_checks++;
        if (got !== expected) fail(what, $sformatf("%0d", expected), $sformatf("%0d", got));
    endtask

    task automatic check_bits(string what, logic [6:0] expected, logic [6:0] got);
        checks++;
        case_checks++;
        if (got !== expected) fail(what, $sformatf("%b", expected), $sformatf("%b", got));
    endtask

    function automatic logic [6:0] outputs_now();
        return {test, bleed, en1, en4, en15, check, test_done};
    endfunction

    function automatic logic [10:0] state_now();
        return {outputs_now(), test_pass, fail_step};
    endfunction

    function automatic string describe(logic [10:0] state);
        return $sformatf("outputs %b, test_pass %b, fail_step %0d", state[10:4], state[3], state[2:0]);
    endfunction

    task automatic check_cleared(string what);
        checks++;
        case_checks++;
        if (state_now() !== '0) fail(what, "all outputs 0", describe(state_now()));
    endtask

    task automatic check_flags(string what, logic [1:0] expected, logic [1:0] got);
        checks++;
        case_checks++;
        if (got !== expected)
            fail(what, $sformatf("uv %b, ov %b", expected[1], expected[0]), $sformatf("uv %b, ov %b", got[1], got[0]));
    endtask

    function automatic bit selected(string name);
        string padded;
        string wanted;
        if (selection == "all") return 1;
        padded = {",", selection, ","};
        wanted = {",", name, ","};
        for (int i = 0; i + wanted.len() <= padded.len(); i++)
            if (padded.substr(i, i + wanted.len() - 1) == wanted) return 1;
        return 0;
    endfunction

    // tester
    task automatic send_bits(logic [7:0] bits);
        for (int i = 7; i >= 0; i--) begin
            @(negedge clk);
            test_key = bits[i];
        end
    endtask

    task automatic idle_clocks(int count);
        repeat (count) begin
            @(negedge clk);
            test_key = 1'b0;
        end
    endtask

    task automatic expect_idle(string what, int clocks);
        logic [10:0] state;
        checks++;
        case_checks++;
        for (int clock = 1; clock <= clocks; clock++) begin
            @(negedge clk);
            state = state_now();
            if (state !== '0) begin
                fail(what, "all outputs 0", $sformatf("%s at clock %0d", describe(state), clock));
                return;
            end
        end
    endtask

    task automatic wait_outputs(logic [6:0] pattern, int limit, output bit found);
        found = 0;
        for (int clock = 0; clock < limit && !found; clock++) begin
            @(negedge clk);
            found = outputs_now() === pattern;
        end
    endtask

    // push source with compliance: its current falls to zero over the last PUSH_KNEE_V below its limit
    task automatic follow_push();
        real share;
        do begin
            share = (PUSH_LIMIT_V - vout) / PUSH_KNEE_V;
            share = share > 1.0 ? 1.0 : share < 0.0 ? 0.0 : share;
            iload = -push_amps * share;
            @(vout or push_amps);
        end while (push_amps != 0.0);
        iload = 0.0;
    endtask

    task automatic push_on();
        fork
            follow_push();
        join_none
        for (int i = 1; i <= 10; i++) begin
            push_amps = PUSH_AMPS * i / 10.0;
            #(EDGE_NS / 10.0);
        end
    endtask

    task automatic push_off();
        for (int i = 9; i >= 0; i--) begin
            push_amps = PUSH_AMPS * i / 10.0;
            #(EDGE_NS / 10.0);
        end
    endtask

    task automatic push_pulse(realtime width);
        push_on();
        #(width - EDGE_NS);
        push_off();
    endtask

    task automatic droop_pulse(realtime width);
        for (int i = 1; i <= 10; i++) begin
            vin = VIN - (VIN - VIN_DROOP) * i / 10.0;
            #(EDGE_NS / 10.0);
        end
        #(width - EDGE_NS);
        for (int i = 9; i >= 0; i--) begin
            vin = VIN - (VIN - VIN_DROOP) * i / 10.0;
            #(EDGE_NS / 10.0);
        end
    endtask

    // first window flag that rises within the limit, as {uv, ov}
    task automatic first_flag(realtime limit, output logic [1:0] flags, output realtime delay);
        realtime start;
        start = $realtime;
        flags = 2'b00;
        while (flags == 2'b00 && $realtime - start < limit) begin
            @(uv or ov or clk);
            flags = {uv === 1'b1, ov === 1'b1};
        end
        delay = $realtime - start;
    endtask

    // time from the start of a push to the first window flag, taken while the sequencer is idle
    realtime flag_delay = 150.0;

    task automatic measure_flag_delay();
        logic [1:0] flags;
        realtime delay;
        @(negedge clk);
        fork
            push_pulse(PROBE_NS);
            first_flag(2000.0, flags, delay);
        join
        check_flags("window flags after a probe push", 2'b01, flags);
        if (flags != 2'b00) flag_delay = delay;
        $display("%s: window flag %0.1f ns after the probe push", case_name, flag_delay);
        idle_clocks(RESET_CLOCKS);
    endtask

    // falling edges from the one after step 1 starts, n counts into step k
    function automatic int clocks_to_count(int step, int count);
        return 1 + STEP_CLOCKS * (step - 1) + count;
    endfunction

    task automatic disturb(disturbance_t kind, int step);
        bit found;
        logic [1:0] flags;
        realtime delay;
        case (kind)
            PUSH_IN_STEP, DROOP_IN_STEP: begin
                wait_outputs(SINKS_1, SETTLE_TIMEOUT + 2, found);
                if (!found) return;
                repeat (clocks_to_count(step, PULSE_COUNT)) @(negedge clk);
                fork
                    if (kind == PUSH_IN_STEP) push_pulse(PULSE_NS);
                    else droop_pulse(PULSE_NS);
                    first_flag(PULSE_NS, flags, delay);
                join
                if (kind == PUSH_IN_STEP) check_flags("first window flag in the push", 2'b01, flags);
                else check_flags("first window flag in the droop", 2'b10, flags);
            end

            PUSH_THROUGH_SETTLE: begin
                wait_outputs(SETTLE, 2, found);
                if (!found) return;
                push_on();
                wait_outputs(RESULT, SETTLE_TIMEOUT + 2, found);
                push_off();
            end

            PUSH_IN_SETTLE: begin
                wait_outputs(SETTLE, 2, found);
                if (!found) return;
                push_on();
                repeat (LATE_SETTLE_CLOCKS) @(negedge clk);
                push_off();
            end

            PUSH_LATE: begin
                logic [1:0] flags_before, flags_after;
                wait_outputs(SINKS_1, SETTLE_TIMEOUT + 2, found);
                if (!found) return;
                fork
                    begin
                        #(CLOCK_NS * clocks_to_count(4, LATE_COUNT) - flag_delay);
                        push_pulse(PULSE_NS);
                    end
                    begin
                        #(CLOCK_NS * clocks_to_count(4, LATE_COUNT) - CLOCK_NS / 2);
                        flags_before = {uv, ov};
                        #(CLOCK_NS);
                        flags_after = {uv, ov};
                    end
                join
                check_flags($sformatf("window flags at the clock of count %0d of step 4", LATE_COUNT),
                            2'b00, flags_before);
                check_flags($sformatf("window flags at the clock of count %0d of step 4", LATE_COUNT + 1),
                            2'b01, flags_after);
            end

            // uv held low from the rise of check across the clocks of counts 1 to step
            UV_SLOW_IN_CHECK: begin
                wait_outputs(CHECK, SETTLE_TIMEOUT + 4 * STEP_CLOCKS + 2, found);
                if (!found) return;
                uv_held_low = 1'b1;
                repeat (step) @(negedge clk);
                uv_held_low = 1'b0;
            end

            // ov held low across the clock of count 30 alone
            OV_DROP_LATE_IN_CHECK: begin
                wait_outputs(CHECK, SETTLE_TIMEOUT + 4 * STEP_CLOCKS + 2, found);
                if (!found) return;
                repeat (CHECK_LATE_COUNT - 1) @(negedge clk);
                ov_held_low = 1'b1;
                @(negedge clk);
                ov_held_low = 1'b0;
            end

            default: ;
        endcase
    endtask

    // outputs at every falling edge, as runs of equal values, until test_done
    logic [6:0] trace_outputs[$];
    int trace_clocks[$];

    task automatic record_test();
        logic [6:0] sample;
        trace_outputs.delete();
        trace_clocks.delete();
        for (int clock = 0; clock < TEST_LIMIT; clock++) begin
            @(negedge clk);
            sample = outputs_now();
            if (trace_outputs.size() > 0 && trace_outputs[trace_outputs.size() - 1] === sample)
                trace_clocks[trace_clocks.size() - 1] += 1;
            else begin
                trace_outputs.push_back(sample);
                trace_clocks.push_back(1);
            end
            if (test_done === 1'b1) return;
        end
    endtask

    task automatic run_test(disturbance_t kind, int step);
        fork
            record_test();
            disturb(kind, step);
        join
    endtask

    task automatic check_segment(int index, string name, logic [6:0] pattern, int least, int most, inout bit ok);
        string range;
        if (!ok) return;
        if (index >= trace_outputs.size()) begin
            checks++;
            case_checks++;
            fail({name, " outputs"}, $sformatf("%b", pattern), "the end of the test");
            ok = 0;
            return;
        end
        check_bits({name, " outputs"}, pattern, trace_outputs[index]);
        if (trace_outputs[index] !== pattern) begin
            ok = 0;
            return;
        end
        if (least == most) range = $sformatf("%0d", least);
        else range = $sformatf("%0d to %0d", least, most);
        checks++;
        case_checks++;
        if (trace_clocks[index] < least || trace_clocks[index] > most)
            fail({name, " clocks"}, range, $sformatf("%0d", trace_clocks[index]));
    endtask

    // the runs are checked in order up to the first one that differs
    task automatic check_steps_ran();
        check_steps_after_settle(SETTLE_CLOCKS);
    endtask

    task automatic check_steps_after_settle(int settle_least);
        bit ok = 1;
        check_segment(0, "settle", SETTLE, settle_least, SETTLE_TIMEOUT, ok);
        check_segment(1, "step 1", SINKS_1, STEP_CLOCKS, STEP_CLOCKS, ok);
        check_segment(2, "step 2", SINKS_5, STEP_CLOCKS, STEP_CLOCKS, ok);
        check_segment(3, "step 3", SINKS_20, STEP_CLOCKS, STEP_CLOCKS, ok);
        check_segment(4, "step 4", SINKS_1, STEP_CLOCKS, STEP_CLOCKS, ok);
        check_segment(5, "check", CHECK, CHECK_CLOCKS, CHECK_CLOCKS, ok);
        check_segment(6, "result", RESULT, 1, 1, ok);
        check_number("output changes in the test", 7, trace_outputs.size());
    endtask

    task automatic check_result(logic pass, logic [2:0] step);
        logic [10:0] held;
        check_number("test_done", 1, test_done);
        check_number("test_pass", pass, test_pass);
        check_number("fail_step", step, fail_step);

        // result held, with a key resent
        held = state_now();
        checks++;
        case_checks++;
        fork
            send_bits(KEY);
            for (int clock = 1; clock <= HOLD_CLOCKS; clock++) begin
                @(negedge clk);
                if (state_now() !== held) begin
                    fail("result held", describe(held), $sformatf("%s at clock %0d", describe(state_now()), clock));
                    break;
                end
            end
        join
        test_key = 1'b0;
    endtask

    task automatic start_case(string name);
        case_name = name;
        case_failures = 0;
        case_checks = 0;
        @(negedge clk);
        uv_held_low = 1'b0;
        ov_held_low = 1'b0;
        reset_drive = 1'b0;
        #1;
        check_cleared("outputs 1 ns after rst_n falls");
        idle_clocks(RESET_CLOCKS);
        reset_drive = 1'b1;
    endtask

    task automatic end_case();
        $display("%s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    endtask

    // Icarus 13 gives 1 for $isunknown of a concatenation, so the flags are copied first
    task automatic send_key(int idle);
        logic [1:0] flags;
        expect_idle("idle before the key", idle);
        checks++;
        case_checks++;
        flags = {uv, ov};
        if ($isunknown(flags)) fail("window flags before the key", "known", $sformatf("uv %b, ov %b", uv, ov));
        fork
            send_bits(KEY);
            expect_idle("idle while the key is sent", 8);
        join
    endtask

    // cases
    task automatic good_part();
        start_case("good");
        send_key(16);
        run_test(QUIET, 0);
        check_steps_ran();
        check_result(1, 0);
        end_case();
    endtask

    task automatic corrupted_key();
        start_case("corrupted_key");
        expect_idle("idle before the key", 4);
        fork
            begin
                send_bits(KEY ^ 8'h01);
                send_bits(KEY);
            end
            expect_idle("idle through the corrupted key and the key after it", 16);
        join
        run_test(QUIET, 0);
        check_steps_ran();
        check_result(1, 0);
        end_case();
    endtask

    task automatic wrong_key();
        start_case("wrong_key");
        expect_idle("idle before the key", 4);
        fork
            begin
                send_bits(~KEY);
                idle_clocks(200);
            end
            expect_idle("idle after a wrong key", 208);
        join
        end_case();
    endtask

    task automatic reset_in_step();
        bit found;
        start_case("reset_in_step");
        send_key(4);
        wait_outputs(SINKS_1, SETTLE_TIMEOUT + 2, found);
        repeat (STEP_CLOCKS + STEP_CLOCKS / 2) @(negedge clk);
        check_bits("outputs in step 2", SINKS_5, outputs_now());
        reset_drive = 1'b0;
        #1;
        check_cleared("outputs 1 ns after rst_n falls in step 2");
        expect_idle("idle while rst_n is low", 3);
        reset_drive = 1'b1;
        expect_idle("idle after the reset", 20);
        send_key(0);
        run_test(QUIET, 0);
        check_steps_ran();
        check_result(1, 0);
        end_case();
    endtask

    task automatic no_settle();
        logic sinks;
        bit ok;
        start_case("no_settle");
        send_key(4);
        run_test(PUSH_THROUGH_SETTLE, 0);
        ok = 1;
        check_segment(0, "settle", SETTLE, SETTLE_TIMEOUT, SETTLE_TIMEOUT, ok);
        check_segment(1, "result", RESULT, 1, 1, ok);
        check_number("output changes in the test", 2, trace_outputs.size());
        sinks = 1'b0;
        foreach (trace_outputs[i]) sinks = sinks | (|(trace_outputs[i] & ANY_SINK));
        check_number("any sink enabled", 0, sinks);
        check_result(0, 7);
        end_case();
    endtask

    // the output leaves the window early in settle and comes back; the test waits, then runs
    task automatic late_settle();
        start_case("late_settle");
        send_key(4);
        run_test(PUSH_IN_SETTLE, 0);
        check_steps_after_settle(LATE_SETTLE_CLOCKS + SETTLE_CLOCKS);
        check_result(1, 0);
        end_case();
    endtask

    task automatic excursion(int step);
        start_case($sformatf("excursion_%0d", step));
        send_key(4);
        run_test(PUSH_IN_STEP, step);
        check_steps_ran();
        check_result(0, step[2:0]);
        end_case();
    endtask

    task automatic late_excursion();
        start_case("late_excursion");
        measure_flag_delay();
        send_key(4);
        run_test(PUSH_LATE, 4);
        check_steps_ran();
        check_result(0, 4);
        end_case();
    endtask

    task automatic supply_droop();
        start_case("supply_droop");
        send_key(4);
        run_test(DROOP_IN_STEP, 2);
        check_steps_ran();
        check_result(0, 2);
        end_case();
    endtask

    // a dead comparator passes settle and the steps and fails the check phase
    task automatic dead_flag(bit dead_uv);
        start_case(dead_uv ? "dead_uv" : "dead_ov");
        if (dead_uv) uv_held_low = 1'b1;
        else ov_held_low = 1'b1;
        send_key(4);
        run_test(QUIET, 0);
        check_steps_ran();
        check_result(0, dead_uv ? 5 : 6);
        end_case();
    endtask

    // uv reaching the sequencer just before the first sample of the check passes, one clock later fails
    task automatic slow_check_flag(bit late);
        start_case(late ? "late_check_flag" : "slow_check_flag");
        send_key(4);
        run_test(UV_SLOW_IN_CHECK, late ? CHECK_EARLY_COUNT : CHECK_EARLY_COUNT - 1);
        check_steps_ran();
        if (late) check_result(0, 5);
        else check_result(1, 0);
        end_case();
    endtask

    task automatic late_check_drop();
        start_case("late_check_drop");
        send_key(4);
        run_test(OV_DROP_LATE_IN_CHECK, 0);
        check_steps_ran();
        check_result(0, 6);
        end_case();
    endtask

    // a step's failure keeps its code when the check phase fails too
    task automatic excursion_dead_uv();
        start_case("excursion_dead_uv");
        uv_held_low = 1'b1;
        send_key(4);
        run_test(PUSH_IN_STEP, 3);
        check_steps_ran();
        check_result(0, 3);
        end_case();
    endtask

    initial begin
        void'($value$plusargs("cases=%s", selection));
        if (selected("good")) good_part();
        if (selected("corrupted_key")) corrupted_key();
        if (selected("wrong_key")) wrong_key();
        if (selected("reset_in_step")) reset_in_step();
        if (selected("no_settle")) no_settle();
        if (selected("late_settle")) late_settle();
        for (int step = 1; step <= 4; step++)
            if (selected($sformatf("excursion_%0d", step))) excursion(step);
        if (selected("late_excursion")) late_excursion();
        if (selected("supply_droop")) supply_droop();
        if (selected("dead_uv")) dead_flag(1);
        if (selected("dead_ov")) dead_flag(0);
        if (selected("slow_check_flag")) slow_check_flag(0);
        if (selected("late_check_flag")) slow_check_flag(1);
        if (selected("late_check_drop")) late_check_drop();
        if (selected("excursion_dead_uv")) excursion_dead_uv();
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("sequencer_tb: time limit reached in case %s", case_name);
        $fatal(1);
    end

endmodule
