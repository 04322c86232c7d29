// osabalna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module osabalna(vdd, vss, rfin, outp, outn, iref, en, trim0, trim1, trim2, trim3);
    inout vdd, vss, rfin, outp, outn, iref, en, trim0, trim1, trim2, trim3;
    electrical vdd, vss, rfin, outp, outn, iref, en, trim0, trim1, trim2, trim3;
    // input with its noise; wake-up state
    electrical xin, wake;

    // input port: Zin = R_in || C_in
    parameter real r_in = 50 from (0:inf);
    parameter real c_in = 1.8e-12 from [0:inf);

    // OUTP: the CG path through its follower, the CS path through its sink,
    // a transconductance each into R_out || C_out
    parameter real gm_p_cg = 0.08 from [0:inf);
    parameter real gm_p_cs = 0.03 from [0:inf);
    parameter real r_outp = 40 from (0:inf);
    parameter real c_outp = 1e-12 from [0:inf);
    parameter real v_outp = 1.3;

    // OUTN: the CS path through its follower, the CG path through its sink; CS at c_nom
    parameter real gm_n_cs = 0.08 from [0:inf);
    parameter real gm_n_cg = 0.03 from [0:inf);
    parameter real r_outn = 40 from (0:inf);
    parameter real c_outn = 1e-12 from [0:inf);
    parameter real v_outn = 1.3;

    // trim array: Gm = gm/(1 + gm·R_unit/(n0 + code))
    parameter real gm_cs = 0.1 from (0:inf);
    parameter real r_unit = 33 from [0:inf);
    parameter real n0 = 8 from (0:inf);
    parameter real c_nom = 6 from [0:15];

    // compression: y = V_sat·tanh((x + a3·x³)/V_sat)
    parameter real v_sat = 0.3 from (0:inf);
    parameter real a3 = 0;

    // white input noise voltage, V/sqrt(Hz)
    parameter real e_in = 1e-9 from [0:inf);

    // wake-up RC: t_wake = 2.2·tau
    parameter real tau_wake = 30e-9 from (0:inf);

    // reference input: the diode's level at 50 uA
    parameter real r_iref = 15e3 from (0:inf);

    // width of a logic input's threshold
    parameter real v_logic = 0.02 from (0:inf);

    real half, on, code, x, y, gm_code, gm_ref, trim, w;

    analog begin
        // logic pins, 1 above VDD/2
        half = V(vdd, vss)/2;
        on = 0.5*(1 + tanh((V(en, vss) - half)/v_logic));
        code = 0.5*(1 + tanh((V(trim0, vss) - half)/v_logic))
             + 1.0*(1 + tanh((V(trim1, vss) - half)/v_logic))
             + 2.0*(1 + tanh((V(trim2, vss) - half)/v_logic))
             + 4.0*(1 + tanh((V(trim3, vss) - half)/v_logic));

        // wake-up: tau·dw/dt + w = on
        I(wake) <+ tau_wake*ddt(V(wake)) + V(wake) - on;
        w = V(wake);

        // input port
        I(rfin, vss) <+ V(rfin, vss)/r_in + c_in*ddt(V(rfin, vss));
        V(xin, rfin) <+ white_noise(e_in*e_in, "input");

        // compression
        x = V(xin, vss);
        y = v_sat*tanh((x + a3*x*x*x)/v_sat);

        // CS path against code
        gm_code = gm_cs/(1 + gm_cs*r_unit/(n0 + code));
        gm_ref = gm_cs/(1 + gm_cs*r_unit/(n0 + c_nom));
        trim = gm_code/gm_ref;

        // each output from both drains: OUTP in phase, OUTN inverted
        I(outp, vss) <+ (V(outp, vss) - w*v_outp)/r_outp + c_outp*ddt(V(outp, vss))
                      - w*(gm_p_cg + gm_p_cs*trim)*y;
        I(outn, vss) <+ (V(outn, vss) - w*v_outn)/r_outn + c_outn*ddt(V(outn, vss))
                      + w*(gm_n_cs*trim + gm_n_cg)*y;

        // reference input
        I(iref, vss) <+ V(iref, vss)/r_iref;
    end
endmodule
