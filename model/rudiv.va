// rudiv: OUT = k (IN + ID/2) / ID + offset, with k = K7 (V - VT7) / Kn

`include "constants.vams"
`include "disciplines.vams"

module rudiv(VDD, VSS, VREF, D0, D1, D2, D3, D4, D5, T0, T1, T2, T3, T4, T5, OUT, VREG);
    inout VDD, VSS, VREF, D0, D1, D2, D3, D4, D5, T0, T1, T2, T3, T4, T5, OUT, VREG;
    electrical VDD, VSS, VREF, D0, D1, D2, D3, D4, D5, T0, T1, T2, T3, T4, T5, OUT, VREG;

    // DAC
    parameter real lsb = 1.0e-6 from (0:inf);
    parameter real copy = 1.0 from (0:inf);          // current out of XN over ID
    parameter real keep = 0.5 from [0:inf);          // IKA over ID
    parameter real trim_step = 0.25 from [0:inf);    // trim step over the LSB

    // square-law pairs, I = K7/2 (Vgs - VT7)^2
    parameter real k7 = 5.4e-4 from (0:inf);
    parameter real vt7 = 0.46;

    // triode pair, I2 - I1 = Kn vg Vds
    parameter real kn = 9.4e-4 from (0:inf);

    // output
    parameter real cout = 5.0e-12 from [0:inf);      // sets the pole Kn vg / (2 pi cout)
    parameter real vos = 0.0;
    parameter real inoise = 7.6e-12 from [0:inf);    // input-referred, A/rtHz

    // regulator and supply
    parameter real vreg_gain = 1.25 from (0:inf);
    parameter real dropout = 0.15 from [0:inf);
    parameter real rreg = 1.0 from (0:inf);
    parameter real iq = 4.0e-4 from [0:inf);
    parameter real vpor = 1.2 from (0:inf);          // supply at which the channel comes up

    // pin reading
    parameter real vwidth = 0.02 from (0:inf);
    parameter real vgmin = 1.0e-3 from (0:inf);
    parameter real gleak = 1.0e-9 from [0:inf);

    real on, vdd, code, magnitude, sign, id, itrim;
    real vset, vfloor, a, vp, vn, vg, gdiv;

    // v = X - VREG/2 of a square-law pair carrying i into X; past v = a one
    // device is off and the other carries i alone
    analog function real pair_v;
        input i, k, a;
        real i, k, a;
        real iturn;
        begin
            iturn = 2.0 * k * a * a;
            if (abs(i) <= iturn)
                pair_v = i / (2.0 * k * a);
            else if (i > 0.0)
                pair_v = sqrt(2.0 * i / k) - a;
            else
                pair_v = a - sqrt(-2.0 * i / k);
        end
    endfunction

    analog function real level;
        input v, vdd, w;
        real v, vdd, w;
        begin
            level = 0.5 * (1.0 + tanh((v - 0.5 * vdd) / w));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        on = 0.5 * (1.0 + tanh((vdd - vpor) / 0.05));

        // code and trim
        code = level(V(D0, VSS), vdd, vwidth) + 2.0 * level(V(D1, VSS), vdd, vwidth)
            + 4.0 * level(V(D2, VSS), vdd, vwidth) + 8.0 * level(V(D3, VSS), vdd, vwidth)
            + 16.0 * level(V(D4, VSS), vdd, vwidth) + 32.0 * level(V(D5, VSS), vdd, vwidth);
        magnitude = level(V(T0, VSS), vdd, vwidth) + 2.0 * level(V(T1, VSS), vdd, vwidth)
            + 4.0 * level(V(T2, VSS), vdd, vwidth) + 8.0 * level(V(T3, VSS), vdd, vwidth)
            + 16.0 * level(V(T4, VSS), vdd, vwidth);
        sign = level(V(T5, VSS), vdd, vwidth);
        id = on * code * lsb;
        itrim = on * magnitude * trim_step * lsb;

        // regulator
        vset = vreg_gain * V(VREF, VSS);
        vfloor = vdd - dropout;
        vset = 0.5 * (vset + vfloor - sqrt((vset - vfloor) * (vset - vfloor) + 1.0e-6));
        I(VDD, VREG) <+ (vset - V(VREG, VSS)) / rreg;

        // square-law pairs, trim into XP (T5 low) or XN (T5 high)
        a = V(VREG, VSS) / 2.0 - vt7;
        a = 0.5 * (a + sqrt(a * a + 1.0e-6));
        vp = pair_v(id + (1.0 - sign) * itrim, k7, a);
        vn = pair_v(sign * itrim - copy * id, k7, a);
        vg = vp - vn;

        // triode pair and output
        gdiv = on * kn * 0.5 * (vg + sqrt(vg * vg + vgmin * vgmin));
        I(VDD, OUT) <+ keep * id;
        I(OUT, VSS) <+ gdiv * (V(OUT, VSS) - vos) + gleak * V(OUT, VSS);
        I(OUT, VSS) <+ cout * ddt(V(OUT, VSS));
        I(OUT, VSS) <+ white_noise(inoise * inoise, "input");

        // supply
        I(VDD, VSS) <+ on * (iq + (1.0 + copy) * id);
    end
endmodule
