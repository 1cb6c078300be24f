`timescale 1ns / 1ps

module model_records;
    real vin;
    real iload = 1e-4;
    real vout, vgate, ivin;
    logic uv, ov;

    regulator_model #(
`include "parameters.svh"
    ) dut (
        .vin(vin), .iload(iload), .bleed(1'b0), .en1(1'b0), .en4(1'b0), .en15(1'b0), .check(1'b0),
        .vout(vout), .vgate(vgate), .ivin(ivin), .uv(uv), .ov(ov)
    );

    real loads [9];
    real pm, unity, psr, edge_ns, settled, lowest, highest, frequency;

    initial begin
        if (!$value$plusargs("vin=%f", vin)) $fatal(1, "records: +vin is missing");
        loads[0] = 0.0;
        loads[1] = 10e-6;
        loads[2] = 30e-6;
        loads[3] = 100e-6;
        loads[4] = 300e-6;
        loads[5] = 1e-3;
        loads[6] = 3e-3;
        loads[7] = 10e-3;
        loads[8] = 20e-3;

        // phase margin against load, 0 and 100 pf
        if ($test$plusargs("margins")) begin
            for (int index = 0; index < 9; index++) begin
                dut.margins(loads[index], 0.0, vin, pm, unity);
                $display("margin load_a=%e cload_f=0 pm_deg=%f unity_hz=%e", loads[index], pm, unity);
                dut.margins(loads[index], 100e-12, vin, pm, unity);
                $display("margin load_a=%e cload_f=1e-10 pm_deg=%f unity_hz=%e", loads[index], pm, unity);
            end
            $finish;
        end

        // supply rejection at 20 ma, 10 points a decade
        if ($test$plusargs("psr")) begin
            for (int point = 0; point <= 50; point++) begin
                frequency = 1e3 * 10.0 ** (point / 10.0);
                dut.supply_rejection(20e-3, 100e-12, vin, frequency, psr);
                $display("psr frequency_hz=%e psr_db=%f", frequency, psr);
            end
            $finish;
        end

        // 0.1 to 20 ma and back with the given edge, 100 pf
        if (!$value$plusargs("edge_ns=%f", edge_ns)) $fatal(1, "records: no record chosen");
        #20000;
        settled = vout;
        lowest = vout;
        for (int t = 0; t < edge_ns; t++) begin
            iload = 1e-4 + (20e-3 - 1e-4) * t / edge_ns;
            #1;
            if (vout < lowest) lowest = vout;
        end
        iload = 20e-3;
        repeat (20000) begin
            #1;
            if (vout < lowest) lowest = vout;
        end
        highest = vout;
        for (int t = 0; t < edge_ns; t++) begin
            iload = 20e-3 - (20e-3 - 1e-4) * t / edge_ns;
            #1;
            if (vout > highest) highest = vout;
        end
        iload = 1e-4;
        repeat (10000) begin
            #1;
            if (vout > highest) highest = vout;
        end
        $display("step edge_ns=%f undershoot_mv=%f overshoot_mv=%f", edge_ns, (settled - lowest) * 1e3,
                 (highest - settled) * 1e3);
        $finish;
    end
endmodule
