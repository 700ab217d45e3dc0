// amroc: behavioural model of the 0.75 V current-mode bandgap reference macro, for chip-level
// budgets. Parameters are fitted from the transistors at one corner by the model bench
// (benches/model.py); `make model-table` lists them for each corner.
//
//   VREF target  = k (V0 + a1 dT + a2 dT^2 + b1 (VDDA - 3.3)),  dT = T - 27 C
//   trim         = k = R3(code) / R3(1000) = 1 + (8 - code) trim_step,  code = TRIM[3:0]
//   supply       = I0 (1 + g (VDDA - 2.0)) (1 + kt dT)  awake;  I_PD(T, VDDA) in power-down
//   wake         = a dead time t_dead, counted while powered and awake, then a first-order
//                  settle of time constant tau towards the target
//   RDY          = VDDA once the settle is within 0.5% of its target, 0 otherwise
//   VTS          = vts0 + vts1 dT + vts_c g(T) + vts_b (VDDA - 3.3) through r_vts once the
//                  dead time ends, awake; 0 in power-down, where the transistors' VTS is not driven
//                  and does not fall to 0;  g(T) = (k/q) Tk ln(Tk / 300.15 K),  Tk = T + 273.15 K
//
// Below the start-up supply v_start the targets and the supply current are zero: a model powered
// at VDDA = 0 reports no reference and no VTS. The model does not represent the wake's overshoot;
// the transistors' highest VREF after a wake is a separate figure (the peak rows).
// OpenVAF is continuous-time: the dead time is a second state, t_on, that grows at 1 us per us
// while powered and awake and is cleared within about t_clear otherwise; no event functions.
// At DC t_on rests at t_hold (10 ms) awake, so an operating point with the supply on is settled.
// A TRIM bit counts as high above VDDA/2, as PD does; a set bit shorts its segment of R3, so a
// higher code gives a lower VREF. VTS follows its target at once when the dead time ends (no
// settle of its own); its source resistance and the load set its only time constant.

`include "disciplines.vams"
`include "constants.vams"

module amroc(VDDA, VSSA, PD, VREF, RDY, VTS, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDDA, VSSA, PD, VREF, RDY, VTS, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDDA, VSSA, PD, VREF, RDY, VTS, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical t_on, vs;            // internal states: awake time (V = us) and the settle

    // VREF over temperature and supply
    parameter real v0 = 0.75;                  // V at 27 C and 3.3 V
    parameter real a1 = 0.0;                   // V/C
    parameter real a2 = 0.0;                   // V/C^2
    parameter real b1 = 0.0;                   // V/V
    // VTS, the temperature sensor (defaults: the typical line, 0.79 V at -40 C to 0.50 V at 105 C)
    parameter real vts0 = 0.66;                // V at 27 C
    parameter real vts1 = -2.0e-3;             // V/C
    parameter real vts_c = 0.0;                // V per V of g(T)
    parameter real vts_b = 0.0;                // V/V, VTS against VDDA
    // trim
    parameter real trim_step = 0.003125 from [0:0.05); // one code's step of R3, / R3(1000)
    // supply current
    parameter real i0 = 10e-6 from [0:inf);    // A, awake at 2.0 V and 27 C
    parameter real g = 0.0;                    // 1/V
    parameter real kt = 0.0;                   // 1/C
    parameter real ipd0 = 1e-9 from [0:inf);   // A, power-down at 105 C and 2.0 V
    parameter real kpd = 0.05;                 // 1/C, power-down current: exp(kpd (T - 105))
    parameter real gpd = 0.0;                  // 1/V
    // start-up and wake
    parameter real v_start = 1.6 from (0:inf); // V, lowest supply with a settled reference
    parameter real t_dead = 3e-6 from [0:inf); // s, transistors' time to 10% of final
    parameter real tau = 1e-6 from (0:inf);    // s, settle after the dead time
    // numerical widths of the smooth switches (not fitted)
    parameter real w_v = 0.005 from (0:inf);   // V, supply and PD thresholds
    parameter real w_t = 0.02e-6 from (0:inf); // s, end of the dead time
    parameter real t_clear = 20e-9 from (0:inf); // s, t_on cleared in PD or without supply
    parameter real r_out = 100 from (0:inf);   // ohm, VREF drive
    parameter real r_vts = 50e3 from (0:inf);  // ohm, VTS drive: VT/I of the 0.5 uA leg at 27 C
    parameter real t_hold = 10e-3 from (0:inf); // s, t_on leaks towards t_hold, its DC value awake
    parameter real band = 0.005 from (0:1);    // RDY: the settle's band, a fraction of the target
    parameter real w_band = 0.1e-3 from (0:inf); // V, RDY's switching width at the band's edge

    real vdda, tc, dt, powered, pd, awake, asleep, running, target, i_awake, i_pd, t_on_us;
    real code, k, ready, g_t, vts_target;

    analog function real smooth_step;          // 0 below zero, 1 above, over about +-2 w
        input x, w;
        real x, w;
        smooth_step = 0.5 * (1.0 + tanh(x / w));
    endfunction

    analog begin
        vdda = V(VDDA, VSSA);
        tc = $temperature - `P_CELSIUS0;
        dt = tc - 27.0;

        powered = smooth_step(vdda - v_start, w_v);
        pd = smooth_step(V(PD, VSSA) - 0.5 * vdda, w_v);
        awake = powered * (1.0 - pd);

        // trim code
        code = 8.0 * smooth_step(V(TRIM3, VSSA) - 0.5 * vdda, w_v)
             + 4.0 * smooth_step(V(TRIM2, VSSA) - 0.5 * vdda, w_v)
             + 2.0 * smooth_step(V(TRIM1, VSSA) - 0.5 * vdda, w_v)
             + smooth_step(V(TRIM0, VSSA) - 0.5 * vdda, w_v);
        k = 1.0 + (8.0 - code) * trim_step;

        // dead time: t_on (in us) counts while awake, and is cleared otherwise; its slow leak
        // gives it a DC value (t_hold) so that an operating point finds the macro settled
        t_on_us = V(t_on);
        // (asleep switches sharply, so that t_on counts from the supply's crossing of v_start)
        asleep = smooth_step(0.25 - awake, 0.02);
        I(t_on) <+ ddt(1e-6 * t_on_us) - awake + 1e-6 * t_on_us * (asleep / t_clear + 1.0 / t_hold);
        running = smooth_step(1e-6 * t_on_us - t_dead, w_t);

        // the settle: tau dvs/dt + vs = target
        target = running * awake * k * (v0 + a1 * dt + a2 * dt * dt + b1 * (vdda - 3.3));
        I(vs) <+ ddt(tau * V(vs)) + V(vs) - target;
        I(VREF, VSSA) <+ (V(VREF, VSSA) - V(vs)) / r_out;

        // VTS: the pnp's VEB, on the same wake state as VREF's target
        g_t = $vt * ln($temperature / 300.15);     // $vt is (k/q) Tk
        vts_target = running * awake * (vts0 + vts1 * dt + vts_c * g_t + vts_b * (vdda - 3.3));
        I(VTS, VSSA) <+ (V(VTS, VSSA) - vts_target) / r_vts;

        // ready: the settle inside its band, from the model's own wake state
        ready = running * awake * smooth_step(band * target - abs(V(vs) - target), w_band);
        I(RDY, VSSA) <+ (V(RDY, VSSA) - ready * vdda) / r_out;

        // supply current
        i_awake = i0 * (1.0 + g * (vdda - 2.0)) * (1.0 + kt * dt);
        i_pd = ipd0 * exp(kpd * (tc - 105.0)) * (1.0 + gpd * (vdda - 2.0));
        I(VDDA, VSSA) <+ powered * ((1.0 - pd) * i_awake + pd * i_pd);
    end
endmodule
