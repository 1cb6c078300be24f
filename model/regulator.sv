`timescale 1ns / 1ps

// Real-number model of the regulator. The defaults are the typ corner's extraction
// (make model-parameters); benches pass the extraction of their own corner.
module regulator_model #(
    // bench
    parameter real VREF = 0.7,
    parameter real C_LOAD = 100e-12,
    parameter real DT_NS = 0.05,

    // divider, from the divider's dc and ac runs
    parameter real R_TOP = 1.829e+04,
    parameter real R_BOTTOM = 6.4e+04,
    parameter real C_FF = 2.001e-12,
    parameter real C_FB = 3.054e-13,
    parameter real BETA_UV = 0.8444,
    parameter real BETA_OV = 0.7185,

    // error amplifier, from the core's dc sweeps at no replica current and at 20 mA's;
    // the tail and gm rise with the replica current
    parameter real GM_EA = 9.457e-05,
    parameter real GM_SLOPE = 21.72,
    parameter real R_EA = 2.095e+06,
    parameter real I_TAIL = 7.193e-06,
    parameter real A_TAIL = 4.063,
    parameter real V_OFFSET = -0.0002928,
    parameter real V_MIRROR = 0.3663,
    parameter real V_FLOOR = 0.2866,
    parameter real C_EA = 2.99e-13,

    // pass device, from the pass cell's dc and ac runs
    parameter real I_SPEC = 0.004284,
    parameter real V_TH = 0.4097,
    parameter real N_SLOPE = 1.325,
    parameter real U_T = 0.02586,
    parameter real LAMBDA = 0.9565,
    parameter real R_ON = 0.8548,
    parameter real C_GATE = 2.992e-12,
    parameter real C_GD = 2.133e-12,
    parameter real C_DRAIN = 4.182e-13,
    parameter real K_REPLICA = 358.3,

    // miller network, from the core's ac runs
    parameter real C_C = 1.002e-11,
    parameter real R_C1 = 5.301e+04,
    parameter real R_Z0 = 40.66,
    parameter real N_Z = 16.28,

    // quiescent currents, from the core and window supply currents
    parameter real I_CORE = 1.125e-05,
    parameter real I_WINDOW = 4.46e-06,

    // test circuits, from make sink-currents (2 to 3 us edges) and make window-response (slowest edge)
    parameter real T_SINK = 2.5e-6,
    parameter real T_WINDOW_NS = 150
) (
    input  real  vin,
    input  real  iload,
    input  logic bleed,
    input  logic en1,
    input  logic en4,
    input  logic en15,
    input  logic check,
    output real  vout,
    output real  vgate,
    output real  ivin,
    output logic uv,
    output logic ov
);

    localparam real DT = DT_NS * 1e-9;
    localparam real V_KNEE = 0.05;
    localparam real V_NOMINAL = (VREF + V_OFFSET) * (R_TOP + R_BOTTOM) / R_BOTTOM;

    real vg, vo, vfb, vc;
    real vin_last;
    real isink_bleed, isink1, isink4, isink15;
    real cinv [3][3];
    logic under = 1'b0, over = 1'b0;   // the window's taps against vref

    // pass device: saturated ekv law, gm in closed form, and the on-resistance at the floor
    function real pass_saturated(input real vsg);
        real l;
        l = $ln(1.0 + $exp((vsg - V_TH) / (2.0 * N_SLOPE * U_T)));
        return I_SPEC * l * l;
    endfunction

    function real pass_current(input real vsg, input real vsd);
        real saturated;
        if (vsd <= 0.0) return 0.0;
        saturated = pass_saturated(vsg) * (1.0 + LAMBDA * vsd);
        return saturated < vsd / R_ON ? saturated : vsd / R_ON;
    endfunction

    function real pass_vsg(input real i);
        return V_TH + 2.0 * N_SLOPE * U_T * $ln($exp($sqrt(i / I_SPEC)) - 1.0);
    endfunction

    function real pass_gm(input real i);
        return $sqrt(i * I_SPEC) * (1.0 - $exp(-$sqrt(i / I_SPEC))) / (N_SLOPE * U_T);
    endfunction

    // nulling resistance: r_c1 in parallel with mz, whose resistance follows 1/gm of md at the
    // pass device's current density; written as a conductance, so no current leaves r_c1 alone
    function real nulling_resistance(input real ipass);
        real gm;
        gm = pass_gm(ipass);
        return 1.0 / (1.0 / R_C1 + gm / (R_Z0 * gm + N_Z));
    endfunction

    // error amplifier tail and gm follow the replica current; the mirror's output
    // conductance scales with the tail
    function real tail_current(input real ipass);
        return I_TAIL + A_TAIL * ipass / K_REPLICA;
    endfunction

    function real ea_gm(input real ipass);
        return GM_EA + GM_SLOPE * ipass / K_REPLICA;
    endfunction

    function real ea_resistance(input real ipass);
        return R_EA * I_TAIL / tail_current(ipass);
    endfunction

    // error amplifier: tanh-limited pair into the mirror's output resistance
    function real ea_current(input real vfb_now, input real vg_now, input real vin_now, input real ipass);
        real i, tail;
        tail = tail_current(ipass);
        i = tail * $tanh(ea_gm(ipass) * (vfb_now - VREF - V_OFFSET) / tail)
          - (vg_now - (vin_now - V_MIRROR)) / ea_resistance(ipass);
        if (i < 0.0 && vg_now < V_FLOOR + V_KNEE)
            i = i * (vg_now > V_FLOOR ? (vg_now - V_FLOOR) / V_KNEE : 0.0);
        if (i > 0.0 && vg_now > vin_now - V_KNEE)
            i = i * (vg_now < vin_now ? (vin_now - vg_now) / V_KNEE : 0.0);
        return i;
    endfunction

    function real divider_current(input real v);
        return v / (R_TOP + R_BOTTOM);
    endfunction

    // pass current that holds a load at the nominal output
    function real pass_load(input real load);
        return (load + divider_current(V_NOMINAL)) / (1.0 - 1.0 / K_REPLICA);
    endfunction

    // sink ramp
    function real ramp(input real i, input real target, input real full);
        real step;
        step = full * DT / T_SINK;
        if (i < target) return i + step < target ? i + step : target;
        return i - step > target ? i - step : target;
    endfunction

    // inverse of the node capacitance matrix (gate, vout, fb)
    task invert_capacitance();
        real c [3][3];
        real det;
        c[0][0] = C_GATE + C_EA + C_GD;
        c[0][1] = -C_GD;
        c[0][2] = 0.0;
        c[1][0] = -C_GD;
        c[1][1] = C_DRAIN + C_LOAD + C_GD + C_FF;
        c[1][2] = -C_FF;
        c[2][0] = 0.0;
        c[2][1] = -C_FF;
        c[2][2] = C_FF + C_FB;
        det = c[0][0] * (c[1][1] * c[2][2] - c[1][2] * c[2][1])
            - c[0][1] * (c[1][0] * c[2][2] - c[1][2] * c[2][0])
            + c[0][2] * (c[1][0] * c[2][1] - c[1][1] * c[2][0]);
        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++)
                cinv[row][column] = (c[(column + 1) % 3][(row + 1) % 3] * c[(column + 2) % 3][(row + 2) % 3]
                                   - c[(column + 1) % 3][(row + 2) % 3] * c[(column + 2) % 3][(row + 1) % 3]) / det;
    endtask

    // operating point at the first load, then time steps
    initial begin
        real ipass;
        invert_capacitance();
        #0;
        ipass = pass_load(iload);
        vo = V_NOMINAL;
        vg = vin - pass_vsg(ipass / (1.0 + LAMBDA * (vin - vo)));
        vfb = VREF + V_OFFSET;
        vc = vo - vg;
        vin_last = vin;
        isink_bleed = 0.0;
        isink1 = 0.0;
        isink4 = 0.0;
        isink15 = 0.0;
        vout = vo;
        vgate = vg;

        forever begin
            real ipass_now, ic, rz, load;
            real current [3];
            real dvin;

            #(DT_NS);
            dvin = vin - vin_last;
            vin_last = vin;

            isink_bleed = ramp(isink_bleed, bleed ? 0.1e-3 : 0.0, 0.1e-3);
            isink1 = ramp(isink1, en1 ? 1e-3 : 0.0, 1e-3);
            isink4 = ramp(isink4, en4 ? 4e-3 : 0.0, 4e-3);
            isink15 = ramp(isink15, en15 ? 15e-3 : 0.0, 15e-3);
            load = iload + isink_bleed + isink1 + isink4 + isink15;

            ipass_now = pass_current(vin - vg, vin - vo);
            rz = nulling_resistance(ipass_now);
            ic = (vo - vg - vc) / rz;

            // node currents; the gate's capacitance is to vin, so a vin step moves the gate
            current[0] = ea_current(vfb, vg, vin, ipass_now) + ic + C_GATE * dvin / DT;
            current[1] = ipass_now - load - ipass_now / K_REPLICA - (vo - vfb) / R_TOP - ic;
            current[2] = (vo - vfb) / R_TOP - vfb / R_BOTTOM;

            vg = vg + DT * (cinv[0][0] * current[0] + cinv[0][1] * current[1] + cinv[0][2] * current[2]);
            vo = vo + DT * (cinv[1][0] * current[0] + cinv[1][1] * current[1] + cinv[1][2] * current[2]);
            vfb = vfb + DT * (cinv[2][0] * current[0] + cinv[2][1] * current[1] + cinv[2][2] * current[2]);
            vc = vc + DT * ic / C_C;
            // the amplifier swings from gnd to vin; the pass device's drain-body
            // diode holds vout near vin, and the model stops it at vin
            if (vg > vin) vg = vin;
            if (vg < 0.0) vg = 0.0;
            if (vo > vin) vo = vin;
            if (vo < 0.0) vo = 0.0;

            vout = vo;
            vgate = vg;
            ivin = ipass_now + I_CORE + I_WINDOW;
            // the window check swaps the taps
            under = (check ? BETA_OV : BETA_UV) * vo < VREF;
            over = (check ? BETA_UV : BETA_OV) * vo > VREF;
        end
    end

    // window comparator on the ladder's taps: the taps are read once a time step
    // from the operating point on, and each flag follows its tap after the
    // comparator's delay; both flags start low, as the comparator does at its
    // operating point
    initial begin
        uv = 1'b0;
        ov = 1'b0;
    end
    always @(under) uv <= #(T_WINDOW_NS) under;
    always @(over) ov <= #(T_WINDOW_NS) over;

    // small-signal loop at a load, with vin as ac ground; complex numbers as (re, im) pairs
    task complex_multiply(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task complex_divide(input real ar, ai, br, bi, output real cr, ci);
        real d;
        d = br * br + bi * bi;
        cr = (ar * br + ai * bi) / d;
        ci = (ai * br - ar * bi) / d;
    endtask

    task small_signal(input real load, cload, vin_dc, output real gm, gds, rz, gm_ea, r_ea);
        real ipass;
        ipass = pass_load(load);
        gm_ea = ea_gm(ipass);
        r_ea = ea_resistance(ipass);
        gm = pass_gm(ipass / (1.0 + LAMBDA * (vin_dc - V_NOMINAL)))
           * (1.0 + LAMBDA * (vin_dc - V_NOMINAL));
        gds = ipass * LAMBDA / (1.0 + LAMBDA * (vin_dc - V_NOMINAL));
        rz = nulling_resistance(ipass);
    endtask

    // admittances of the gate, the miller branch, the output and the divider's feedback factor
    task admittances(input real load, cload, vin_dc, frequency,
                               output real y1r, y1i, ymr, ymi, y2r, y2i, betar, betai, gm, gds, gm_ea);
        real w, rz, r_ea, ffr, ffi, fbr, fbi, sr, si, dr, di;
        w = 2.0 * 3.141592653589793 * frequency;
        small_signal(load, cload, vin_dc, gm, gds, rz, gm_ea, r_ea);
        y1r = 1.0 / r_ea;
        y1i = w * (C_GATE + C_EA);
        complex_divide(1.0, 0.0, rz, -1.0 / (w * C_C), ymr, ymi);
        ymi = ymi + w * C_GD;
        ffr = 1.0 / R_TOP;
        ffi = w * C_FF;
        fbr = 1.0 / R_BOTTOM;
        fbi = w * C_FB;
        complex_divide(ffr, ffi, ffr + fbr, ffi + fbi, betar, betai);
        complex_multiply(ffr, ffi, fbr, fbi, sr, si);
        complex_divide(sr, si, ffr + fbr, ffi + fbi, dr, di);
        y2r = gds + dr;
        y2i = di + w * (C_DRAIN + cload);
    endtask

    // loop gain t = beta gm_ea (gm - ym) / (y1 y2 + ym (y1 + y2 + gm))
    task loop_gain(input real load, cload, vin_dc, frequency, output real tr, ti);
        real y1r, y1i, ymr, ymi, y2r, y2i, betar, betai, gm, gds, gm_ea;
        real nr, ni, ar, ai, br, bi, dr, di;
        admittances(load, cload, vin_dc, frequency, y1r, y1i, ymr, ymi, y2r, y2i, betar, betai, gm, gds, gm_ea);
        complex_multiply(betar * gm_ea, betai * gm_ea, gm - ymr, -ymi, nr, ni);
        complex_multiply(y1r, y1i, y2r, y2i, ar, ai);
        complex_multiply(ymr, ymi, y1r + y2r + gm, y1i + y2i, br, bi);
        dr = ar + br;
        di = ai + bi;
        complex_divide(nr, ni, dr, di, tr, ti);
    endtask

    // unity-gain frequency and phase margin, 100 points a decade from 1 khz
    task margins(input real load, cload, vin_dc, output real pm_deg, unity_hz);
        real frequency, tr, ti, magnitude, phase, phase_last, magnitude_last, turns;
        pm_deg = 1e9;
        unity_hz = 0.0;
        phase_last = 0.0;
        magnitude_last = 1e9;
        turns = 0.0;
        for (int point = 0; point <= 600; point++) begin
            frequency = 1e3 * 10.0 ** (point / 100.0);
            loop_gain(load, cload, vin_dc, frequency, tr, ti);
            magnitude = $sqrt(tr * tr + ti * ti);
            phase = $atan2(ti, tr) * 180.0 / 3.141592653589793 + 360.0 * turns;
            if (point > 0 && phase - phase_last > 180.0) begin
                turns = turns - 1.0;
                phase = phase - 360.0;
            end
            if (point > 0 && phase - phase_last < -180.0) begin
                turns = turns + 1.0;
                phase = phase + 360.0;
            end
            if (unity_hz == 0.0 && magnitude_last >= 1.0 && magnitude < 1.0) begin
                unity_hz = frequency;
                pm_deg = 180.0 + phase;
            end
            phase_last = phase;
            magnitude_last = magnitude;
        end
    endtask

    // supply rejection: both nodes solved with vin as the source
    task supply_rejection(input real load, cload, vin_dc, frequency, output real psr_db);
        real y1r, y1i, ymr, ymi, y2r, y2i, betar, betai, gm, gds, gm_ea;
        real a11r, a11i, a12r, a12i, a21r, a21i, a22r, a22i, b1r, b1i, b2r, b2i;
        real detr, deti, pr, pi, qr, qi, numr, numi, vr, vi;
        admittances(load, cload, vin_dc, frequency, y1r, y1i, ymr, ymi, y2r, y2i, betar, betai, gm, gds, gm_ea);
        a11r = y1r + ymr;
        a11i = y1i + ymi;
        a12r = -ymr - gm_ea * betar;
        a12i = -ymi - gm_ea * betai;
        a21r = gm - ymr;
        a21i = -ymi;
        a22r = y2r + ymr;
        a22i = y2i + ymi;
        b1r = y1r;
        b1i = y1i;
        b2r = gm + gds;
        b2i = 0.0;
        complex_multiply(a11r, a11i, a22r, a22i, pr, pi);
        complex_multiply(a12r, a12i, a21r, a21i, qr, qi);
        detr = pr - qr;
        deti = pi - qi;
        complex_multiply(a11r, a11i, b2r, b2i, pr, pi);
        complex_multiply(a21r, a21i, b1r, b1i, qr, qi);
        numr = pr - qr;
        numi = pi - qi;
        complex_divide(numr, numi, detr, deti, vr, vi);
        psr_db = -20.0 * $log10($sqrt(vr * vr + vi * vi));
    endtask

endmodule
