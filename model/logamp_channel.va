// surewake-logamp channel model

`include "constants.vams"
`include "disciplines.vams"

// smooth switch state from a control voltage: 0 below vth, 1 above
`define STATE(v, vth) (0.5*(1.0 + tanh(((v) - (vth))/vsmooth)))

// limiting stage
`define STAGE(v, a, l) ((l)*tanh((a)*(v)/(l)))

// full-wave rectifier current: floor i0, saturation im, knee vk, knee shape p
`define RECT(v, i0, im, vk, p) sqrt((i0)*(i0) + pow((im)*pow(tanh(pow(abs(v)/(vk) + 1e-12, p)), 1.0/(p)), 2))

// follower output: input plus a quartic error, above a soft floor
`define FOLLOW(v) follow(v, fol_o0, fol_o1, fol_o2, fol_o3, fol_o4, fol_floor, fol_soft, fol_lo, fol_hi)

// held RC section driven through a follower
`define SECTION(node, prev, pole) \
    I(node, VSS) <+ c_section*ddt(V(node, VSS)) + V(node, VSS)/r_off; \
    I(node, VSS) <+ connected*(V(node, VSS) - `FOLLOW(V(prev, VSS)))*2.0*`M_PI*(pole)*c_section;

module logamp_channel(VDD, VSS, INP, INN, OUT, SLEEP, ISOLATE, HOLD);
    inout VDD, VSS, INP, INN, OUT, SLEEP, ISOLATE, HOLD;
    electrical VDD, VSS, INP, INN, OUT, SLEEP, ISOLATE, HOLD;
    electrical cf, e1, e2, e3, e4, e5, e6, e7, e8, e9, env;

    // controls
    parameter real vsmooth = 0.02 from (0:inf);

    // input bias
    parameter real vcm = 1.2;
    parameter real r_in = 10e6 from (0:inf);
    parameter real r_off = 1e15 from (0:inf);
    parameter real c_in = 0.3e-12 from (0:inf);
    parameter real vos = 0.0;

    // limiting stages
    parameter real a1 = 3.3 from (0:inf);
    parameter real a2 = 3.2 from (0:inf);
    parameter real a3 = 3.2 from (0:inf);
    parameter real a4 = 3.2 from (0:inf);
    parameter real a5 = 3.2 from (0:inf);
    parameter real l1 = 0.27 from (0:inf);
    parameter real l2 = 0.27 from (0:inf);
    parameter real l3 = 0.27 from (0:inf);
    parameter real l4 = 0.27 from (0:inf);
    parameter real l5 = 0.27 from (0:inf);

    // offset loop: small-signal high-pass corner of the chain
    parameter real f_loop = 10.0 from (0:inf);

    // rectifiers: matched taps on O1 to O5, the small tap at IN and the degenerated tap at IN
    parameter real rect_i0 = 0.5e-9 from [0:inf);
    parameter real rect_im = 15e-9 from (0:inf);
    parameter real rect_vk = 0.074 from (0:inf);
    parameter real rect_p = 1.0 from (0:inf);
    parameter real in_i0 = 0.5e-9 from [0:inf);
    parameter real in_im = 15e-9 from (0:inf);
    parameter real in_vk = 0.074 from (0:inf);
    parameter real in_p = 1.0 from (0:inf);
    parameter real deg_i0 = 0.4e-9 from [0:inf);
    parameter real deg_im = 12e-9 from (0:inf);
    parameter real deg_vk = 0.19 from (0:inf);
    parameter real deg_p = 1.7 from (0:inf);
    parameter real rect_lambda = 0.0;
    parameter real rect_vref = 0.5;

    // envelope filter
    parameter real r_sum = 10e6 from (0:inf);
    parameter real c_sum = 6.8e-12 from (0:inf);
    parameter real c_section = 6.8e-12 from (0:inf);
    parameter real pole2 = 2250 from (0:inf);
    parameter real pole3 = 2250 from (0:inf);
    parameter real pole4 = 2250 from (0:inf);
    parameter real pole5 = 2250 from (0:inf);
    parameter real pole6 = 2250 from (0:inf);
    parameter real pole7 = 2250 from (0:inf);
    parameter real pole8 = 2250 from (0:inf);
    parameter real pole9 = 2250 from (0:inf);
    parameter real pole10 = 2250 from (0:inf);
    parameter real fol_o0 = 0.0;
    parameter real fol_o1 = 0.0;
    parameter real fol_o2 = 0.0;
    parameter real fol_o3 = 0.0;
    parameter real fol_o4 = 0.0;
    parameter real fol_floor = 0.0;
    parameter real fol_soft = 0.01 from (0:inf);
    parameter real fol_lo = 0.0;
    parameter real fol_hi = 1.0;

    // track-and-hold
    parameter real c_hold = 2e-12 from (0:inf);
    parameter real r_track = 1e6 from (0:inf);
    parameter real q_ped0 = 0.0;
    parameter real q_ped1 = 0.0;
    parameter real i_droop0 = 0.0;
    parameter real g_droop = 0.0;

    analog function real follow;
        input v, o0, o1, o2, o3, o4, base, soft, lo, hi;
        real v, o0, o1, o2, o3, o4, base, soft, lo, hi, x, u;
        begin
            x = min(max(v, lo), hi);
            u = x + o0 + x*(o1 + x*(o2 + x*(o3 + x*o4)));
            follow = u + soft*ln(1.0 + exp((base - u)/soft));
        end
    endfunction

    real vth, isolated, connected, asleep, held, inject;
    real vin, v1, v2, v3, v4, v5, isum, drive;

    analog begin
        // control states
        vth = 0.5*V(VDD, VSS);
        isolated = `STATE(V(ISOLATE, VSS), vth);
        connected = 1.0 - isolated;
        asleep = `STATE(V(SLEEP, VSS), vth);
        held = `STATE(V(HOLD, VSS), vth);
        inject = `STATE(V(HOLD, VSS), 1.6*vth);

        // input bias through R_IN, cut while isolated
        I(INP, VSS) <+ (connected/r_in + 1.0/r_off)*(V(INP, VSS) - vcm) + c_in*ddt(V(INP, VSS));
        I(INN, VSS) <+ (connected/r_in + 1.0/r_off)*(V(INN, VSS) - vcm) + c_in*ddt(V(INN, VSS));

        // five limiting stages, the loop correction subtracted at O2
        vin = V(INP, INN) - vos;
        v1 = `STAGE(vin, a1, l1);
        v2 = `STAGE(v1, a2, l2) - V(cf, VSS);
        v3 = `STAGE(v2, a3, l3);
        v4 = `STAGE(v3, a4, l4);
        v5 = `STAGE(v4, a5, l5);

        // offset loop: held integrator on O5, gain normalised to the chain after O2
        I(cf, VSS) <+ ddt(V(cf, VSS));
        I(cf, VSS) <+ -connected*2.0*`M_PI*f_loop*v5/(a3*a4*a5);
        I(cf, VSS) <+ 1e-9*V(cf, VSS);

        // rectifier sum into E1 through R_SUM while connected
        isum = `RECT(vin, in_i0, in_im, in_vk, in_p)
             + `RECT(v1, rect_i0, rect_im, rect_vk, rect_p)
             + `RECT(v2, rect_i0, rect_im, rect_vk, rect_p)
             + `RECT(v3, rect_i0, rect_im, rect_vk, rect_p)
             + `RECT(v4, rect_i0, rect_im, rect_vk, rect_p)
             + `RECT(v5, rect_i0, rect_im, rect_vk, rect_p)
             + `RECT(vin, deg_i0, deg_im, deg_vk, deg_p);
        isum = isum*(1.0 - rect_lambda*(V(e1, VSS) - rect_vref));
        I(e1, VSS) <+ c_sum*ddt(V(e1, VSS)) + V(e1, VSS)/r_off;
        I(e1, VSS) <+ connected*(V(e1, VSS)/r_sum - isum);

        // held sections
        `SECTION(e2, e1, pole2)
        `SECTION(e3, e2, pole3)
        `SECTION(e4, e3, pole4)
        `SECTION(e5, e4, pole5)
        `SECTION(e6, e5, pole6)
        `SECTION(e7, e6, pole7)
        `SECTION(e8, e7, pole8)
        `SECTION(e9, e8, pole9)
        `SECTION(env, e9, pole10)

        // ENV follower, off in sleep
        drive = (1.0 - asleep)*`FOLLOW(V(env, VSS));

        // track-and-hold with its pedestal and droop
        I(OUT, VSS) <+ c_hold*ddt(V(OUT, VSS)) + V(OUT, VSS)/r_off;
        I(OUT, VSS) <+ (1.0 - held)*(V(OUT, VSS) - drive)/r_track;
        I(OUT, VSS) <+ held*(i_droop0 + g_droop*V(OUT, VSS));
        // Take the pedestal as a charge of the held level, so that OUT's own voltage sets it and
        // ddt acts on a state alone. A product with ddt(inject) stalled ngspice at HOLD edges.
        I(OUT, VSS) <+ ddt((q_ped0 + q_ped1*V(OUT, VSS))*inject);
    end
endmodule
