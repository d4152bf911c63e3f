`include "constants.vams"
`include "disciplines.vams"

module germ_mix(rf, lo, ifp, ifn, code3, code2, code1, code0, gnd);
    inout rf, lo, ifp, ifn, code3, code2, code1, code0, gnd;
    electrical rf, lo, ifp, ifn, code3, code2, code1, code0, gnd;

    // conversion gain in dB at each code
    parameter real gain0_db = 0.0;
    parameter real gain1_db = 0.0;
    parameter real gain2_db = 0.0;
    parameter real gain3_db = 0.0;
    parameter real gain4_db = 0.0;
    parameter real gain5_db = 0.0;
    parameter real gain6_db = 0.0;
    parameter real gain7_db = 0.0;
    parameter real gain8_db = 0.0;
    parameter real gain9_db = 0.0;
    parameter real gain10_db = 0.0;
    parameter real gain11_db = 0.0;
    parameter real gain12_db = 0.0;
    parameter real gain13_db = 0.0;
    parameter real gain14_db = 0.0;
    parameter real gain15_db = 0.0;

    parameter real iip3_dbm = 0.0;
    parameter real vdd = 1.5 from (0:inf);
    parameter real vt = 0.02 from (0:inf);
    parameter real vs = 0.01 from (0:inf);

    real intercept, on3, on2, on1, on0, gain_db, x, cubic, open_circuit;
    real off3, off2, off1, off0;

    analog begin
        // 50 ohm inputs, 50 ohm from each output to gnd
        I(rf, gnd) <+ V(rf, gnd) / 50.0;
        I(lo, gnd) <+ V(lo, gnd) / 50.0;
        I(ifp, gnd) <+ V(ifp, gnd) / 50.0;
        I(ifn, gnd) <+ V(ifn, gnd) / 50.0;

        // code decode
        on3 = 0.5 * (1.0 + tanh((V(code3, gnd) - 0.5 * vdd) / vt));
        on2 = 0.5 * (1.0 + tanh((V(code2, gnd) - 0.5 * vdd) / vt));
        on1 = 0.5 * (1.0 + tanh((V(code1, gnd) - 0.5 * vdd) / vt));
        on0 = 0.5 * (1.0 + tanh((V(code0, gnd) - 0.5 * vdd) / vt));

        off3 = 1.0 - on3;
        off2 = 1.0 - on2;
        off1 = 1.0 - on1;
        off0 = 1.0 - on0;

        // the products are written out because OpenVAF loses a result when two calls of one
        // analog function are the arguments of a third
        gain_db = off3 * off2 * off1 * off0 * gain0_db
            + off3 * off2 * off1 * on0 * gain1_db
            + off3 * off2 * on1 * off0 * gain2_db
            + off3 * off2 * on1 * on0 * gain3_db
            + off3 * on2 * off1 * off0 * gain4_db
            + off3 * on2 * off1 * on0 * gain5_db
            + off3 * on2 * on1 * off0 * gain6_db
            + off3 * on2 * on1 * on0 * gain7_db
            + on3 * off2 * off1 * off0 * gain8_db
            + on3 * off2 * off1 * on0 * gain9_db
            + on3 * off2 * on1 * off0 * gain10_db
            + on3 * off2 * on1 * on0 * gain11_db
            + on3 * on2 * off1 * off0 * gain12_db
            + on3 * on2 * off1 * on0 * gain13_db
            + on3 * on2 * on1 * off0 * gain14_db
            + on3 * on2 * on1 * on0 * gain15_db;

        // third-order input
        intercept = sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, iip3_dbm / 10.0));
        x = V(rf, gnd);

        // the cubic turns back beyond half the intercept amplitude, so its peak is held there
        if (abs(x) < 0.5 * intercept)
            cubic = x - 4.0 * x * x * x / (3.0 * intercept * intercept);
        else if (x > 0.0)
            cubic = intercept / 3.0;
        else
            cubic = -intercept / 3.0;

        // switch and output
        // a hard switch passes 2/pi of the input to the difference frequency and the 100 ohm
        // load takes half the open-circuit voltage, so pi restores unit voltage gain, and
        // sqrt(2) keeps the power ratio from 50 ohm in to 100 ohm out
        open_circuit = `M_PI * sqrt(2.0 * pow(10.0, gain_db / 10.0)) * cubic * tanh(V(lo, gnd) / vs);
        I(ifn, ifp) <+ open_circuit / 100.0;
    end
endmodule
