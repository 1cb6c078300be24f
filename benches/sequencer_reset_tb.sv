`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam logic [7:0] KEY = 8'hA5;
    localparam int HELD_CLOCKS = 30;
    localparam int RELEASED_CLOCKS = 20;
    localparam int KEY_CLOCKS = 24;

    logic clk = 1'b0;
    logic test_key = 1'bx;
    logic uv = 1'bx;
    logic ov = 1'bx;
    logic held_drive = 1'b0;
    tri held_rst_n;
    tri open_rst_n;
    wire [10:0] held_outputs;
    wire [10:0] open_outputs;

    // on-chip pull-downs; the tester leaves the second part's pin at z
    pulldown (held_rst_n);
    pulldown (open_rst_n);
    assign held_rst_n = held_drive;
    assign open_rst_n = 1'bz;

    always #(CLOCK_NS / 2) clk = ~clk;

    // part 0 has rst_n held by the tester, part 1 has it open
    tri [1:0] pins = {open_rst_n, held_rst_n};
    wire [10:0] outputs [2];

    for (genvar part = 0; part < 2; part++) begin : parts
        sequencer dut (
            .clk      (clk),
            .rst_n    (pins[part]),
            .test_key (test_key),
            .uv       (uv),
            .ov       (ov),
            .test     (outputs[part][10]),
            .bleed    (outputs[part][9]),
            .en1      (outputs[part][8]),
            .en4      (outputs[part][7]),
            .en15     (outputs[part][6]),
            .check    (outputs[part][5]),
            .test_done(outputs[part][4]),
            .test_pass(outputs[part][3]),
            .fail_step(outputs[part][2:0])
        );
    end

    assign held_outputs = outputs[0];
    assign open_outputs = outputs[1];

    int unknowns = 0;
    int failures = 0;
    int clock = 0;

    // outputs of each part, {test, bleed, en1, en4, en15, check, test_done, test_pass, fail_step}
    function automatic string name(int index);
        case (index)
            0: return "test";
            1: return "bleed";
            2: return "en1";
            3: return "en4";
            4: return "en15";
            5: return "check";
            6: return "test_done";
            7: return "test_pass";
            default: return "fail_step";
        endcase
    endfunction

    function automatic logic [2:0] field(logic [10:0] outputs, int index);
        return index < 8 ? {2'b00, outputs[10-index]} : outputs[2:0];
    endfunction

    // expected holds one bit per single-bit output, then fail_step
    task automatic check_outputs(string part, string point, logic [10:0] outputs, logic [10:0] expected);
        logic [2:0] value;
        logic [2:0] wanted;
        for (int index = 0; index < 9; index++) begin
            value = field(outputs, index);
            wanted = field(expected, index);
            if ($isunknown(value)) begin
                unknowns++;
                if (index < 8)
                    $display("%s part, %s, clock %0d: %s unknown (%b)", part, point, clock, name(index), value[0]);
                else
                    $display("%s part, %s, clock %0d: %s unknown (%b)", part, point, clock, name(index), value);
            end else if (value !== wanted) begin
                failures++;
                $display("%s part, %s, clock %0d: %s expected %0d, got %0d", part, point, clock, name(index),
                         wanted, value);
            end
        end
    endtask

    task automatic check_pin(string part, logic value);
        if (value !== 1'b0) begin
            failures++;
            $display("%s part, clock %0d: rst_n expected 0, got %b", part, clock, value);
        end
    endtask

    // the window flags are unknown until the comparator's supply is up
    initial begin
        #500;
        uv = 1'b0;
        ov = 1'b0;
    end

    // the tester's strobe on the falling edge, before it launches the next bit
    task automatic strobe(string held_point, logic [10:0] held_expected);
        @(negedge clk);
        clock++;
        if (held_drive === 1'b0) check_pin("held", held_rst_n);
        check_pin("open", open_rst_n);
        check_outputs("held", held_point, held_outputs, held_expected);
        check_outputs("open", "rst_n open", open_outputs, '0);
    endtask

    task automatic launch(bit sending);
        test_key = sending ? KEY[7-clock%8] : 1'b0;
    endtask

    initial begin
        // power-up with test_key unknown, then the key running
        repeat (2) strobe("rst_n held low", '0);
        repeat (HELD_CLOCKS) begin
            strobe("rst_n held low", '0);
            launch(1);
        end

        // release with test_key idle
        repeat (8) begin
            strobe("rst_n held low", '0);
            launch(0);
        end
        held_drive = 1'b1;
        repeat (RELEASED_CLOCKS) strobe("after release", '0);

        // the released part takes the key and settles, the open one stays in reset
        while (clock % 8 != 7) strobe("after release", '0);
        repeat (8) begin
            strobe("while the key is sent", '0);
            launch(1);
        end
        repeat (KEY_CLOCKS) begin
            strobe("settling after the key", 11'b110_0000_0000);
            launch(0);
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
