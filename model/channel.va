// ==============================================================================================
// model/channel.va: behavioural model of the biopotential channel
// ==============================================================================================
// Every parameter default below is a placeholder of the right order: model/fit.py measures each
// one on the transistor blocks at the corner being run and writes all of them on the .model line
// of channel_fit.inc, so no default is ever simulated.
// Continuous-time only (no cross, timer, transition, idtmod or absdelay): OpenVAF compiles those
// but ngspice runs them wrongly. Capacitors are written C * ddt(V), never ddt(C * V): with the
// parameter inside ddt, this machine's OpenVAF stamped the INP capacitor with the wrong sign once a
// constant current (i_az) was contributed elsewhere in the module.

`include "disciplines.vams"
`include "constants.vams"

module channel_va(VDD, VSS, LEADP, LEADN, OUT, PD, RST);
    inout VDD, VSS, LEADP, LEADN, OUT, PD, RST;
    electrical VDD, VSS, LEADP, LEADN, OUT, PD, RST;

    // summing nodes (the input wells), servo node, OTA integrator node
    electrical inp, inn, az, x1;

    // ---- feedback network (fbnet) ------------------------------------------------------
    parameter real cin_p       = 20e-12  from (0:inf);   // input capacitor LEADP-INP
    parameter real cin_n       = 20e-12  from (0:inf);   // input capacitor LEADN-INN
    parameter real cf          = 200e-15 from (0:inf);   // feedback capacitor INN-OUT and its twin INP-VSS
    parameter real cp_p        = 1e-12   from [0:inf);   // rest of INP's load (wells, junctions), to VSS
    parameter real cp_n        = 1e-12   from [0:inf);   // rest of INN's load, to VSS
    parameter real cs_vdd      = 5e-12   from [0:inf);   // servo capacitor, half to VDD
    parameter real cs_vss      = 5e-12   from [0:inf);   // servo capacitor, half to VSS
    parameter real rs_g        = 0       from [0:inf);   // Rs law: I = rs_g V + rs_it tanh(V / rs_vt)
    parameter real rs_it       = 1e-15   from [0:inf);   //          + rs_is sinh(V / rs_vs)
    parameter real rs_vt       = 0.1     from (0:inf);
    parameter real rs_is       = 1e-15   from [0:inf);
    parameter real rs_vs       = 0.1     from (0:inf);
    parameter real i_az        = 0       from (-inf:inf);  // leakage from AZ to VSS
    parameter real g_well      = 1e-14   from [0:inf);   // summing node to VDD in run
    parameter real g_pin       = 1e-6    from (0:inf);   // summing node to VDD in reset (S1, S2)
    parameter real g_az        = 1e-6    from (0:inf);   // OUT to AZ in reset (S4)

    // ---- OTA (core) --------------------------------------------------------------------
    parameter real a0          = 1e4     from (0:inf);   // DC gain before the output clip
    parameter real gm1         = 1e-7    from (0:inf);   // input transconductance (wells)
    parameter real cc          = 0.35e-12 from (0:inf);  // Miller capacitor
    parameter real cc_rst      = 5e-12   from [0:inf);   // added to cc in reset
    parameter real k_aux       = 0.5     from [0:inf);   // aux pair gain over the input pair's
    parameter real r_out       = 1e6     from (0:inf);   // output resistance: the second pole with the load
    parameter real out_lo      = 0.05    from [0:inf);   // lowest OUT above VSS
    parameter real out_hi      = 0.05    from [0:inf);   // highest OUT below VDD

    // ---- bias, power-down and logic ----------------------------------------------------
    parameter real vmid_ratio  = 0.5     from (0:1);     // VMID / (VDD - VSS)
    parameter real r_clamp     = 1e5     from (0:inf);   // OUT to VSS in power-down
    parameter real i_active    = 80e-9   from [0:inf);   // VDD current, run
    parameter real i_pd        = 5e-9    from [0:inf);   // VDD current, power-down
    parameter real logic_th    = 0.9     from (0:inf);   // PD and RST threshold (vdd18 / 2)
    parameter real logic_width = 0.05    from (0:inf);   // PD and RST transition, tanh scale

    real s_pd, s_rst, run;
    real vmid, vd;
    real v_lo, v_hi, v_c, v_h, v_lin, v_t;

    analog begin
        // ---- logic inputs ----
        s_pd  = 0.5 * (1 + tanh((V(PD, VSS)  - logic_th) / logic_width));
        s_rst = 0.5 * (1 + tanh((V(RST, VSS) - logic_th) / logic_width));
        run   = 1 - s_pd;

        // ---- input and feedback capacitors ----
        I(LEADP, inp) <+ cin_p * ddt(V(LEADP, inp));
        I(LEADN, inn) <+ cin_n * ddt(V(LEADN, inn));
        I(inn, OUT)   <+ cf * ddt(V(inn, OUT));
        I(inp, VSS)   <+ (cf + cp_p) * ddt(V(inp, VSS));
        I(inn, VSS)   <+ cp_n * ddt(V(inn, VSS));

        // ---- summing nodes: leakage in run, pinned to VDD in reset ----
        I(inp, VDD) <+ (g_well + s_rst * g_pin) * V(inp, VDD);
        I(inn, VDD) <+ (g_well + s_rst * g_pin) * V(inn, VDD);

        // ---- servo: Rs into Cs, S4 closes OUT to AZ in reset ----
        I(OUT, az) <+ rs_g * V(OUT, az) + rs_it * tanh(V(OUT, az) / rs_vt)
                      + rs_is * sinh(V(OUT, az) / rs_vs);
        I(az, VSS) <+ i_az;
        I(OUT, az) <+ s_rst * g_az * V(OUT, az);
        I(az, VDD) <+ cs_vdd * ddt(V(az, VDD));
        I(az, VSS) <+ cs_vss * ddt(V(az, VSS));

        // ---- OTA: input pair less the aux pair, one integrator at gm1 / Cc ----
        vmid = vmid_ratio * V(VDD, VSS);
        vd   = V(inp, inn) - k_aux * (V(az, VSS) - vmid);
        I(x1) <+ -run * gm1 * vd;
        I(x1) <+ V(x1) * gm1 / a0;
        I(x1) <+ cc * ddt(V(x1));
        I(x1) <+ s_rst * cc_rst * ddt(V(x1));

        // ---- output: smooth clip between the swing limits, r_out into the load ----
        v_lo  = out_lo;
        v_hi  = V(VDD, VSS) - out_hi;
        v_c   = 0.5 * (v_hi + v_lo);
        v_h   = 0.5 * (v_hi - v_lo);
        v_lin = vmid + V(x1);
        v_t   = v_c + v_h * tanh((v_lin - v_c) / v_h);
        I(OUT, VSS) <+ run * (V(OUT, VSS) - v_t) / r_out;

        // ---- power-down clamp ----
        I(OUT, VSS) <+ s_pd * V(OUT, VSS) / r_clamp;

        // ---- supply current ----
        I(VDD, VSS) <+ run * i_active + s_pd * i_pd;
    end
endmodule
