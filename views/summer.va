`include "constants.vams"
`include "disciplines.vams"

// conductance of a switch whose gate follows a phase pin, against half the supply
`define closed(phase) (g_off + (g_on - g_off) * 0.5 * (1.0 + tanh((V(phase, vss) - 0.5 * V(vdd, vss)) / v_edge)))

module summer_va(vdd, vss, vcm, inp, inn, l1p, l1n, l2p, l2n, sump, sumn, ph1, ph2, ph1d, ph2d);
    inout vdd, vss, vcm, inp, inn, l1p, l1n, l2p, l2n, sump, sumn, ph1, ph2, ph1d, ph2d;
    electrical vdd, vss, vcm, inp, inn, l1p, l1n, l2p, l2n, sump, sumn, ph1, ph2, ph1d, ph2d;
    electrical t1p, t1n, t2p, t2n, b1p, b1n, b2p, b2n, b3p, b3n, levelp, leveln;

    // gain_in, coef_l1 and coef_l2, each the mean of the four tt points of the signoff run on commit 6953b4a
    parameter real a_in = 0.9996176 from (0:inf);
    parameter real a_l1 = 0.250234325 from (0:inf);
    parameter real a_l2 = 0.249928725 from (0:inf);

    // l2_window_gain of the coef bench on the extracted summer at tt, 3.3 V, 27 C
    parameter real l2_window_gain = 0.5858652 from (0:1);

    // noise (uV rms) and offset_sys (mV), each the mean of the four tt points of the same run
    parameter real vn_in_uv = 154.22775 from [0:inf);
    parameter real vos_in_mv = 0.127086975;

    // load on each of sump and sumn that the coefficients are measured with
    parameter real cq = 50e-15 from [0:inf);

    // island of one half with cq, eight units of the sizing's 300 fF, and the switches
    parameter real c_total = 2.4e-12 from (0:inf);
    parameter real r_on = 250 from (0:inf);
    parameter real r_off = 1e12 from (0:inf);
    parameter real v_edge = 0.1 from (0:inf);

    real cf1, cf2, cf3, cp, c_reset, c_window, bottom, v_reset, kt_level;
    real g_on, g_off, s1, s1d, s2, s2d;
    real c_level, g_level;

    analog begin
        c_level = 1e-12;
        g_level = `M_TWO_PI * 1e5 * c_level;
        cf1 = 0.5 * a_in * c_total;
        cf2 = 0.5 * a_l1 * c_total;
        cf3 = a_l2 * c_total;
        cp = c_total - cf1 - cf2 - cf3 - cq;
        c_reset = c_total - cf1 - cf2;

        // the floating bottom plates of cf1 and cf2 set the window gain, so each gets
        // a capacitance to vss of bottom times its own value
        c_window = cf3 / l2_window_gain - c_reset;

        // ngspice prints the message of $error, but not that of $fatal
        if (cp <= 0.0) begin
            $error("summer_va: a_in / 2 + a_l1 / 2 + a_l2 leaves no room for cq in c_total");
            $fatal(1);
        end
        if (c_window <= 0.0 || c_window >= cf1 + cf2) begin
            $error("summer_va: l2_window_gain must lie between a_l2 and cf3 over the island without cf1 and cf2");
            $fatal(1);
        end
        bottom = c_window / (cf1 + cf2 - c_window);

        // the reset level carries the offset, which reaches the held sum scaled by c_reset / c_total
        v_reset = 1e-3 * vos_in_mv * a_in * c_total / c_reset;

        // ngspice gives an OSDI model no transient noise, so the kT/C noise exists in .noise only. Each
        // reset level sits behind its own 100 kHz low pass, far below the switch network, so that .noise
        // with ph2 held sees the level's whole variance, of which c_reset / c_total reaches the held sum.
        kt_level = 0.5 * pow(1e-6 * vn_in_uv * a_in * c_total / c_reset, 2) * c_level;

        g_on = 1.0 / r_on;
        g_off = 1.0 / r_off;
        s1 = `closed(ph1);
        s1d = `closed(ph1d);
        s2 = `closed(ph2);
        s2d = `closed(ph2d);

        // sampling in ph2 and ph2d
        I(t1p, inp) <+ s2d * V(t1p, inp);
        I(t1n, inn) <+ s2d * V(t1n, inn);
        I(b1p, inn) <+ s2 * V(b1p, inn);
        I(b1n, inp) <+ s2 * V(b1n, inp);
        I(t2p, l1p) <+ s2d * V(t2p, l1p);
        I(t2n, l1n) <+ s2d * V(t2n, l1n);
        I(b2p, l1n) <+ s2 * V(b2p, l1n);
        I(b2n, l1p) <+ s2 * V(b2n, l1p);
        I(b3p, vcm) <+ s2 * V(b3p, vcm);
        I(b3n, vcm) <+ s2 * V(b3n, vcm);

        // reset, its level carrying the offset and the noise
        I(sump, vcm) <+ s2 * (V(sump, vcm) - V(levelp, vcm) - 0.5 * v_reset);
        I(sumn, vcm) <+ s2 * (V(sumn, vcm) - V(leveln, vcm) + 0.5 * v_reset);
        I(levelp, vcm) <+ g_level * V(levelp, vcm) + ddt(c_level * V(levelp, vcm));
        I(leveln, vcm) <+ g_level * V(leveln, vcm) + ddt(c_level * V(leveln, vcm));
        I(levelp, vcm) <+ white_noise(4.0 * kt_level * g_level, "ktc_p");
        I(leveln, vcm) <+ white_noise(4.0 * kt_level * g_level, "ktc_n");

        // summing in ph1 and ph1d
        I(b1p, vcm) <+ s1 * V(b1p, vcm);
        I(b1n, vcm) <+ s1 * V(b1n, vcm);
        I(b2p, vcm) <+ s1 * V(b2p, vcm);
        I(b2n, vcm) <+ s1 * V(b2n, vcm);
        I(t1p, sump) <+ s1d * V(t1p, sump);
        I(t1n, sumn) <+ s1d * V(t1n, sumn);
        I(t2p, sump) <+ s1d * V(t2p, sump);
        I(t2n, sumn) <+ s1d * V(t2n, sumn);
        I(b3p, l2p) <+ s1d * V(b3p, l2p);
        I(b3n, l2n) <+ s1d * V(b3n, l2n);

        // capacitors
        I(t1p, b1p) <+ ddt(cf1 * V(t1p, b1p));
        I(t1n, b1n) <+ ddt(cf1 * V(t1n, b1n));
        I(t2p, b2p) <+ ddt(cf2 * V(t2p, b2p));
        I(t2n, b2n) <+ ddt(cf2 * V(t2n, b2n));
        I(sump, b3p) <+ ddt(cf3 * V(sump, b3p));
        I(sumn, b3n) <+ ddt(cf3 * V(sumn, b3n));
        I(sump, vss) <+ ddt(cp * V(sump, vss));
        I(sumn, vss) <+ ddt(cp * V(sumn, vss));
        I(b1p, vss) <+ ddt(bottom * cf1 * V(b1p, vss));
        I(b1n, vss) <+ ddt(bottom * cf1 * V(b1n, vss));
        I(b2p, vss) <+ ddt(bottom * cf2 * V(b2p, vss));
        I(b2n, vss) <+ ddt(bottom * cf2 * V(b2n, vss));
    end
endmodule
