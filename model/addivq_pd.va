// ----------------------------------------------------------------
// addivq_pd.va: phase-domain model of the divider (Adler)
// ----------------------------------------------------------------
// V(phi) is the output phase against half the input, in rad. The node holds
// tau*ddt(phi) = tau*(dphi/dt): a unit-free scale, so that the solver sees
// currents near 1 A rather than 1e9 rad/s.

`include "constants.vams"
`include "disciplines.vams"

module addivq_pd(phi);
    inout phi;
    electrical phi;

    parameter real f0   = 11.5e9 from (0:inf);   // Hz, free-running output
    parameter real q    = 8      from (0:inf);   // loaded tank Q
    parameter real eta  = 0.4    from [0:1);     // I_inj / I_osc
    parameter real finj = 23e9   from (0:inf);   // Hz, input
    parameter real tau  = 1e-9   from (0:inf);   // s, node scale only

    real w0, wl, dw;

    analog begin
        w0 = `M_TWO_PI * f0;
        wl = w0 / (2 * q) * eta / sqrt(1 - eta * eta);    // Adler's lock half-range
        dw = `M_PI * finj - w0;                           // omega_inj/2 - omega0
        // d(phi)/dt = dw - wl sin(phi)
        I(phi) <+ tau * ddt(V(phi));
        I(phi) <+ -tau * (dw - wl * sin(V(phi)));
    end
endmodule
