// Behavioural model of the cuedrive programmable-gain driver, fitted per corner.
`include "disciplines.vams"
`include "constants.vams"

module cuedrive(vdd, vss, inp, vmid, out);
inout vdd, vss, inp, vmid, out;
electrical vdd, vss, inp, vmid, out;
electrical x, p, q, fb;

// GAIN
(*type="instance"*) parameter real gain = 4 from [1:8];        // closed-loop gain, 1 2 4 or 8

// LOOP
parameter real cc = 2.4e-12 from (0:inf);                       // F, Miller capacitor
parameter real gm1 = 60e-6 from (0:inf);                        // S, first-stage transconductance
parameter real a0 = 1e4 from (1:inf);                           // V/V, open-loop gain at DC
parameter real fpair = 12e6 from (0:inf);                       // Hz, complex pole pair
parameter real zeta = 0.8 from (0:inf);                         // damping of the pair
parameter real fzero = 30e6 from (0:inf);                       // Hz, LHP zero of the current buffer
parameter real tau_g1 = 1e-9 from [0:inf);                      // s, feedback path at gain 1 (gain switch alone)
parameter real tau_g2 = 15e-9 from [0:inf);                     // s, feedback path at gain 2 (ladder tap t2)
parameter real tau_g4 = 15e-9 from [0:inf);                     // s, feedback path at gain 4
parameter real tau_g8 = 15e-9 from [0:inf);                     // s, feedback path at gain 8

// LARGE SIGNAL
parameter real islew_rise = 10e-6 from (0:inf);                 // A, first-stage current into cc, rising output
parameter real islew_fall = 10e-6 from (0:inf);                 // A, the same, falling output
parameter real vlo = 0.1;                                       // V, lowest output
parameter real vhi = 3.2;                                       // V, highest output
parameter real vknee = 0.02 from (0:inf);                       // V, softness of both swing limits

// STATIC AND DYNAMIC TERMS
parameter real vos = 0;                                         // V, input offset
parameter real c2_g1 = 0;                                       // 1/V, input-side quadratic term at gain 1
parameter real c3_g1 = 0;                                       // 1/V^2, input-side cubic term at gain 1
parameter real c2_g2 = 0;                                       // 1/V, the same at gain 2
parameter real c3_g2 = 0;                                       // 1/V^2
parameter real c2_g4 = 0;                                       // 1/V, the same at gain 4
parameter real c3_g4 = 0;                                       // 1/V^2
parameter real c2_g8 = 0;                                       // 1/V, the same at gain 8
parameter real c3_g8 = 0;                                       // 1/V^2
parameter real a2 = 0;                                          // 1/V, output-stage quadratic term
parameter real a3 = 0;                                          // 1/V^2, output-stage cubic term

// LOADS AND SUPPLY
parameter real rlad = 120e3 from (0:inf);                       // Ohm, ladder from out to vmid
parameter real iq = 60e-6 from [0:inf);                         // A, supply current at idle
parameter real iknee = 1e-6 from (0:inf);                       // A, class-AB crossover of the output current
parameter real rout = 1 from (0:inf);                           // Ohm, output resistance

real uin, error, limit, drive, ro1, w0, wz, tau_fb, c2, c3, u, stage, level, ideal, iout, isource;
real gs;

// soft limit: k ln(1 + exp(v/k)), written so that it never overflows
analog function real softplus;
    input v, k;
    real v, k;
    softplus = max(v, 0) + k * ln(1 + exp(-abs(v) / k));
endfunction

analog begin
    gs = 1e-3;
    ro1 = a0 / gm1;
    w0 = `M_TWO_PI * fpair;
    wz = `M_TWO_PI * fzero;

    // The ladder's distributed capacitance sets each tap's pole, and its leakage to the substrate
    // bends each tap's division its own way, so every gain has its own pole and static terms.
    if (gain < 1.5) begin
        tau_fb = tau_g1;
        c2 = c2_g1;
        c3 = c3_g1;
    end else if (gain < 3) begin
        tau_fb = tau_g2;
        c2 = c2_g2;
        c3 = c3_g2;
    end else if (gain < 6) begin
        tau_fb = tau_g4;
        c2 = c2_g4;
        c3 = c3_g4;
    end else begin
        tau_fb = tau_g8;
        c2 = c2_g8;
        c3 = c3_g8;
    end

    // INPUT STAGE
    uin = V(inp, vmid);
    error = uin + c2 * uin * uin + c3 * uin * uin * uin + vos - V(fb, vmid);
    limit = error > 0 ? islew_rise : islew_fall;
    drive = limit * tanh(gm1 * error / limit);

    // DOMINANT POLE
    // The integrator is held just beyond the swing, as V1 is by the clamp, so an overload
    // leaves no windup and the output polynomial never sees a runaway input.
    I(x) <+ cc * ddt(V(x)) + V(x) / ro1 - drive;
    I(x) <+ 100 * gm1 * (softplus(V(x) - (vhi - V(vmid)) - 5 * vknee, vknee)
                         - softplus((vlo - V(vmid)) - 5 * vknee - V(x), vknee));

    // PAIR AND ZERO
    I(p) <+ gs * (ddt(V(p)) / w0 - V(q));
    I(q) <+ gs * (ddt(V(q)) / w0 - V(x) + V(p) + 2 * zeta * V(q));
    u = V(p) + (w0 / wz) * V(q);

    // SWING AND OUTPUT STAGE
    ideal = V(vmid) + u;
    stage = vlo + softplus(ideal - vlo, vknee) - softplus(ideal - vhi, vknee) - V(vmid);
    level = V(vmid) + stage + a2 * stage * stage + a3 * stage * stage * stage;
    iout = (level - V(out)) / rout;
    isource = 0.5 * (iout + sqrt(iout * iout + iknee * iknee));
    I(vdd, out) <+ isource;
    I(out, vss) <+ isource - iout;
    I(vdd, vss) <+ iq;

    // FEEDBACK
    I(out, vmid) <+ V(out, vmid) / rlad;
    I(fb) <+ gs * (tau_fb * ddt(V(fb)) + V(fb) - V(vmid) - V(out, vmid) / gain);
end
endmodule
